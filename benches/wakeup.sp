* wake-up from power-down to the first correct read (typed out by benches/generate.py)
.include cells/column.spice
.include cells/linestore.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies; the bench's own flip-flops run from vbench
vsup vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock, 50 MHz, 100 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_src clk 50

* reset, released mid-cycle
vrst rst_src 0 pwl(0 0 15n 0 15.1n {vdd})
rrst rst_src rst_n 1k

* inputs from the pipeline's flip-flops on clk
vd_ce d_ce 0 pwl(0n {1*vdd})
xff_ce clk d_ce 0 0 vbench vbench ce sky130_fd_sc_hd__dfxtp_1
vd_we d_we 0 pwl(0n {0*vdd})
xff_we clk d_we 0 0 vbench vbench we sky130_fd_sc_hd__dfxtp_1
vd_a0 d_a0 0 pwl(0n {1*vdd})
xff_a0 clk d_a0 0 0 vbench vbench a0 sky130_fd_sc_hd__dfxtp_1
vd_a1 d_a1 0 pwl(0n {1*vdd})
xff_a1 clk d_a1 0 0 vbench vbench a1 sky130_fd_sc_hd__dfxtp_1
vd_a2 d_a2 0 pwl(0n {0*vdd})
xff_a2 clk d_a2 0 0 vbench vbench a2 sky130_fd_sc_hd__dfxtp_1
vd_a3 d_a3 0 pwl(0n {0*vdd})
xff_a3 clk d_a3 0 0 vbench vbench a3 sky130_fd_sc_hd__dfxtp_1
vd_din0 d_din0 0 pwl(0n {0*vdd})
xff_din0 clk d_din0 0 0 vbench vbench din0 sky130_fd_sc_hd__dfxtp_1
vd_din1 d_din1 0 pwl(0n {0*vdd})
xff_din1 clk d_din1 0 0 vbench vbench din1 sky130_fd_sc_hd__dfxtp_1
vd_din2 d_din2 0 pwl(0n {0*vdd})
xff_din2 clk d_din2 0 0 vbench vbench din2 sky130_fd_sc_hd__dfxtp_1
vd_din3 d_din3 0 pwl(0n {0*vdd})
xff_din3 clk d_din3 0 0 vbench vbench din3 sky130_fd_sc_hd__dfxtp_1
vd_din4 d_din4 0 pwl(0n {0*vdd})
xff_din4 clk d_din4 0 0 vbench vbench din4 sky130_fd_sc_hd__dfxtp_1
vd_din5 d_din5 0 pwl(0n {0*vdd})
xff_din5 clk d_din5 0 0 vbench vbench din5 sky130_fd_sc_hd__dfxtp_1
vd_din6 d_din6 0 pwl(0n {0*vdd})
xff_din6 clk d_din6 0 0 vbench vbench din6 sky130_fd_sc_hd__dfxtp_1
vd_din7 d_din7 0 pwl(0n {0*vdd})
xff_din7 clk d_din7 0 0 vbench vbench din7 sky130_fd_sc_hd__dfxtp_1
vd_din8 d_din8 0 pwl(0n {0*vdd})
xff_din8 clk d_din8 0 0 vbench vbench din8 sky130_fd_sc_hd__dfxtp_1
vd_din9 d_din9 0 pwl(0n {0*vdd})
xff_din9 clk d_din9 0 0 vbench vbench din9 sky130_fd_sc_hd__dfxtp_1
vd_din10 d_din10 0 pwl(0n {0*vdd})
xff_din10 clk d_din10 0 0 vbench vbench din10 sky130_fd_sc_hd__dfxtp_1
vd_din11 d_din11 0 pwl(0n {0*vdd})
xff_din11 clk d_din11 0 0 vbench vbench din11 sky130_fd_sc_hd__dfxtp_1
vd_din12 d_din12 0 pwl(0n {0*vdd})
xff_din12 clk d_din12 0 0 vbench vbench din12 sky130_fd_sc_hd__dfxtp_1
vd_din13 d_din13 0 pwl(0n {0*vdd})
xff_din13 clk d_din13 0 0 vbench vbench din13 sky130_fd_sc_hd__dfxtp_1
vd_din14 d_din14 0 pwl(0n {0*vdd})
xff_din14 clk d_din14 0 0 vbench vbench din14 sky130_fd_sc_hd__dfxtp_1
vd_din15 d_din15 0 pwl(0n {0*vdd})
xff_din15 clk d_din15 0 0 vbench vbench din15 sky130_fd_sc_hd__dfxtp_1
vd_sleep d_sleep 0 pwl(0n {1*vdd} 80n {1*vdd} 80.1n {0*vdd})
xff_sleep clk d_sleep 0 0 vbench vbench sleep sky130_fd_sc_hd__dfxtp_1

* dout loads: 10 fF of wire and the reader's flip-flop, through a 0 V meter
* the reader is its D pin, 1.68 fF in the kit's typical Liberty, to keep the run short
vm_dout0 dout0 load0 0
cw_dout0 load0 0 10f
c_reader0 load0 0 1.68f
vm_dout1 dout1 load1 0
cw_dout1 load1 0 10f
c_reader1 load1 0 1.68f
vm_dout2 dout2 load2 0
cw_dout2 load2 0 10f
c_reader2 load2 0 1.68f
vm_dout3 dout3 load3 0
cw_dout3 load3 0 10f
c_reader3 load3 0 1.68f
vm_dout4 dout4 load4 0
cw_dout4 load4 0 10f
c_reader4 load4 0 1.68f
vm_dout5 dout5 load5 0
cw_dout5 load5 0 10f
c_reader5 load5 0 1.68f
vm_dout6 dout6 load6 0
cw_dout6 load6 0 10f
c_reader6 load6 0 1.68f
vm_dout7 dout7 load7 0
cw_dout7 load7 0 10f
c_reader7 load7 0 1.68f
vm_dout8 dout8 load8 0
cw_dout8 load8 0 10f
c_reader8 load8 0 1.68f
vm_dout9 dout9 load9 0
cw_dout9 load9 0 10f
c_reader9 load9 0 1.68f
vm_dout10 dout10 load10 0
cw_dout10 load10 0 10f
c_reader10 load10 0 1.68f
vm_dout11 dout11 load11 0
cw_dout11 load11 0 10f
c_reader11 load11 0 1.68f
vm_dout12 dout12 load12 0
cw_dout12 load12 0 10f
c_reader12 load12 0 1.68f
vm_dout13 dout13 load13 0
cw_dout13 load13 0 10f
c_reader13 load13 0 1.68f
vm_dout14 dout14 load14 0
cw_dout14 load14 0 10f
c_reader14 load14 0 1.68f
vm_dout15 dout15 load15 0
cw_dout15 load15 0 10f
c_reader15 load15 0 1.68f

xdut clk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 sleep rst_n ready vdd 0 linestore

* initial state
.ic v(xdut.vddp)=0
.ic v(xdut.xcol0.xcell0.q)={1*vdd} v(xdut.xcol0.xcell0.qb)={0*vdd}
.ic v(xdut.xcol1.xcell0.q)={0*vdd} v(xdut.xcol1.xcell0.qb)={1*vdd}
.ic v(xdut.xcol2.xcell0.q)={1*vdd} v(xdut.xcol2.xcell0.qb)={0*vdd}
.ic v(xdut.xcol3.xcell0.q)={0*vdd} v(xdut.xcol3.xcell0.qb)={1*vdd}
.ic v(xdut.xcol4.xcell0.q)={1*vdd} v(xdut.xcol4.xcell0.qb)={0*vdd}
.ic v(xdut.xcol5.xcell0.q)={0*vdd} v(xdut.xcol5.xcell0.qb)={1*vdd}
.ic v(xdut.xcol6.xcell0.q)={1*vdd} v(xdut.xcol6.xcell0.qb)={0*vdd}
.ic v(xdut.xcol7.xcell0.q)={0*vdd} v(xdut.xcol7.xcell0.qb)={1*vdd}
.ic v(xdut.xcol8.xcell0.q)={1*vdd} v(xdut.xcol8.xcell0.qb)={0*vdd}
.ic v(xdut.xcol9.xcell0.q)={0*vdd} v(xdut.xcol9.xcell0.qb)={1*vdd}
.ic v(xdut.xcol10.xcell0.q)={1*vdd} v(xdut.xcol10.xcell0.qb)={0*vdd}
.ic v(xdut.xcol11.xcell0.q)={0*vdd} v(xdut.xcol11.xcell0.qb)={1*vdd}
.ic v(xdut.xcol12.xcell0.q)={1*vdd} v(xdut.xcol12.xcell0.qb)={0*vdd}
.ic v(xdut.xcol13.xcell0.q)={0*vdd} v(xdut.xcol13.xcell0.qb)={1*vdd}
.ic v(xdut.xcol14.xcell0.q)={1*vdd} v(xdut.xcol14.xcell0.qb)={0*vdd}
.ic v(xdut.xcol15.xcell0.q)={0*vdd} v(xdut.xcol15.xcell0.qb)={1*vdd}
.ic v(xdut.xcol0.xcell1.q)={0*vdd} v(xdut.xcol0.xcell1.qb)={1*vdd}
.ic v(xdut.xcol1.xcell1.q)={1*vdd} v(xdut.xcol1.xcell1.qb)={0*vdd}
.ic v(xdut.xcol2.xcell1.q)={0*vdd} v(xdut.xcol2.xcell1.qb)={1*vdd}
.ic v(xdut.xcol3.xcell1.q)={1*vdd} v(xdut.xcol3.xcell1.qb)={0*vdd}
.ic v(xdut.xcol4.xcell1.q)={0*vdd} v(xdut.xcol4.xcell1.qb)={1*vdd}
.ic v(xdut.xcol5.xcell1.q)={1*vdd} v(xdut.xcol5.xcell1.qb)={0*vdd}
.ic v(xdut.xcol6.xcell1.q)={0*vdd} v(xdut.xcol6.xcell1.qb)={1*vdd}
.ic v(xdut.xcol7.xcell1.q)={1*vdd} v(xdut.xcol7.xcell1.qb)={0*vdd}
.ic v(xdut.xcol8.xcell1.q)={0*vdd} v(xdut.xcol8.xcell1.qb)={1*vdd}
.ic v(xdut.xcol9.xcell1.q)={1*vdd} v(xdut.xcol9.xcell1.qb)={0*vdd}
.ic v(xdut.xcol10.xcell1.q)={0*vdd} v(xdut.xcol10.xcell1.qb)={1*vdd}
.ic v(xdut.xcol11.xcell1.q)={1*vdd} v(xdut.xcol11.xcell1.qb)={0*vdd}
.ic v(xdut.xcol12.xcell1.q)={0*vdd} v(xdut.xcol12.xcell1.qb)={1*vdd}
.ic v(xdut.xcol13.xcell1.q)={1*vdd} v(xdut.xcol13.xcell1.qb)={0*vdd}
.ic v(xdut.xcol14.xcell1.q)={0*vdd} v(xdut.xcol14.xcell1.qb)={1*vdd}
.ic v(xdut.xcol15.xcell1.q)={1*vdd} v(xdut.xcol15.xcell1.qb)={0*vdd}
.ic v(xdut.xcol0.xcell2.q)={1*vdd} v(xdut.xcol0.xcell2.qb)={0*vdd}
.ic v(xdut.xcol1.xcell2.q)={0*vdd} v(xdut.xcol1.xcell2.qb)={1*vdd}
.ic v(xdut.xcol2.xcell2.q)={1*vdd} v(xdut.xcol2.xcell2.qb)={0*vdd}
.ic v(xdut.xcol3.xcell2.q)={0*vdd} v(xdut.xcol3.xcell2.qb)={1*vdd}
.ic v(xdut.xcol4.xcell2.q)={1*vdd} v(xdut.xcol4.xcell2.qb)={0*vdd}
.ic v(xdut.xcol5.xcell2.q)={0*vdd} v(xdut.xcol5.xcell2.qb)={1*vdd}
.ic v(xdut.xcol6.xcell2.q)={1*vdd} v(xdut.xcol6.xcell2.qb)={0*vdd}
.ic v(xdut.xcol7.xcell2.q)={0*vdd} v(xdut.xcol7.xcell2.qb)={1*vdd}
.ic v(xdut.xcol8.xcell2.q)={1*vdd} v(xdut.xcol8.xcell2.qb)={0*vdd}
.ic v(xdut.xcol9.xcell2.q)={0*vdd} v(xdut.xcol9.xcell2.qb)={1*vdd}
.ic v(xdut.xcol10.xcell2.q)={1*vdd} v(xdut.xcol10.xcell2.qb)={0*vdd}
.ic v(xdut.xcol11.xcell2.q)={0*vdd} v(xdut.xcol11.xcell2.qb)={1*vdd}
.ic v(xdut.xcol12.xcell2.q)={1*vdd} v(xdut.xcol12.xcell2.qb)={0*vdd}
.ic v(xdut.xcol13.xcell2.q)={0*vdd} v(xdut.xcol13.xcell2.qb)={1*vdd}
.ic v(xdut.xcol14.xcell2.q)={1*vdd} v(xdut.xcol14.xcell2.qb)={0*vdd}
.ic v(xdut.xcol15.xcell2.q)={0*vdd} v(xdut.xcol15.xcell2.qb)={1*vdd}
.ic v(xdut.xcol0.xcell3.q)={1*vdd} v(xdut.xcol0.xcell3.qb)={0*vdd}
.ic v(xdut.xcol1.xcell3.q)={0*vdd} v(xdut.xcol1.xcell3.qb)={1*vdd}
.ic v(xdut.xcol2.xcell3.q)={1*vdd} v(xdut.xcol2.xcell3.qb)={0*vdd}
.ic v(xdut.xcol3.xcell3.q)={0*vdd} v(xdut.xcol3.xcell3.qb)={1*vdd}
.ic v(xdut.xcol4.xcell3.q)={0*vdd} v(xdut.xcol4.xcell3.qb)={1*vdd}
.ic v(xdut.xcol5.xcell3.q)={1*vdd} v(xdut.xcol5.xcell3.qb)={0*vdd}
.ic v(xdut.xcol6.xcell3.q)={0*vdd} v(xdut.xcol6.xcell3.qb)={1*vdd}
.ic v(xdut.xcol7.xcell3.q)={1*vdd} v(xdut.xcol7.xcell3.qb)={0*vdd}
.ic v(xdut.xcol8.xcell3.q)={1*vdd} v(xdut.xcol8.xcell3.qb)={0*vdd}
.ic v(xdut.xcol9.xcell3.q)={0*vdd} v(xdut.xcol9.xcell3.qb)={1*vdd}
.ic v(xdut.xcol10.xcell3.q)={1*vdd} v(xdut.xcol10.xcell3.qb)={0*vdd}
.ic v(xdut.xcol11.xcell3.q)={0*vdd} v(xdut.xcol11.xcell3.qb)={1*vdd}
.ic v(xdut.xcol12.xcell3.q)={0*vdd} v(xdut.xcol12.xcell3.qb)={1*vdd}
.ic v(xdut.xcol13.xcell3.q)={1*vdd} v(xdut.xcol13.xcell3.qb)={0*vdd}
.ic v(xdut.xcol14.xcell3.q)={0*vdd} v(xdut.xcol14.xcell3.qb)={1*vdd}
.ic v(xdut.xcol15.xcell3.q)={1*vdd} v(xdut.xcol15.xcell3.qb)={0*vdd}
.ic v(xdut.xcol0.xcell4.q)={1*vdd} v(xdut.xcol0.xcell4.qb)={0*vdd}
.ic v(xdut.xcol1.xcell4.q)={0*vdd} v(xdut.xcol1.xcell4.qb)={1*vdd}
.ic v(xdut.xcol2.xcell4.q)={1*vdd} v(xdut.xcol2.xcell4.qb)={0*vdd}
.ic v(xdut.xcol3.xcell4.q)={0*vdd} v(xdut.xcol3.xcell4.qb)={1*vdd}
.ic v(xdut.xcol4.xcell4.q)={1*vdd} v(xdut.xcol4.xcell4.qb)={0*vdd}
.ic v(xdut.xcol5.xcell4.q)={0*vdd} v(xdut.xcol5.xcell4.qb)={1*vdd}
.ic v(xdut.xcol6.xcell4.q)={1*vdd} v(xdut.xcol6.xcell4.qb)={0*vdd}
.ic v(xdut.xcol7.xcell4.q)={0*vdd} v(xdut.xcol7.xcell4.qb)={1*vdd}
.ic v(xdut.xcol8.xcell4.q)={1*vdd} v(xdut.xcol8.xcell4.qb)={0*vdd}
.ic v(xdut.xcol9.xcell4.q)={0*vdd} v(xdut.xcol9.xcell4.qb)={1*vdd}
.ic v(xdut.xcol10.xcell4.q)={1*vdd} v(xdut.xcol10.xcell4.qb)={0*vdd}
.ic v(xdut.xcol11.xcell4.q)={0*vdd} v(xdut.xcol11.xcell4.qb)={1*vdd}
.ic v(xdut.xcol12.xcell4.q)={1*vdd} v(xdut.xcol12.xcell4.qb)={0*vdd}
.ic v(xdut.xcol13.xcell4.q)={0*vdd} v(xdut.xcol13.xcell4.qb)={1*vdd}
.ic v(xdut.xcol14.xcell4.q)={1*vdd} v(xdut.xcol14.xcell4.qb)={0*vdd}
.ic v(xdut.xcol15.xcell4.q)={0*vdd} v(xdut.xcol15.xcell4.qb)={1*vdd}
.ic v(xdut.xcol0.xcell5.q)={0*vdd} v(xdut.xcol0.xcell5.qb)={1*vdd}
.ic v(xdut.xcol1.xcell5.q)={1*vdd} v(xdut.xcol1.xcell5.qb)={0*vdd}
.ic v(xdut.xcol2.xcell5.q)={0*vdd} v(xdut.xcol2.xcell5.qb)={1*vdd}
.ic v(xdut.xcol3.xcell5.q)={1*vdd} v(xdut.xcol3.xcell5.qb)={0*vdd}
.ic v(xdut.xcol4.xcell5.q)={0*vdd} v(xdut.xcol4.xcell5.qb)={1*vdd}
.ic v(xdut.xcol5.xcell5.q)={1*vdd} v(xdut.xcol5.xcell5.qb)={0*vdd}
.ic v(xdut.xcol6.xcell5.q)={0*vdd} v(xdut.xcol6.xcell5.qb)={1*vdd}
.ic v(xdut.xcol7.xcell5.q)={1*vdd} v(xdut.xcol7.xcell5.qb)={0*vdd}
.ic v(xdut.xcol8.xcell5.q)={0*vdd} v(xdut.xcol8.xcell5.qb)={1*vdd}
.ic v(xdut.xcol9.xcell5.q)={1*vdd} v(xdut.xcol9.xcell5.qb)={0*vdd}
.ic v(xdut.xcol10.xcell5.q)={0*vdd} v(xdut.xcol10.xcell5.qb)={1*vdd}
.ic v(xdut.xcol11.xcell5.q)={1*vdd} v(xdut.xcol11.xcell5.qb)={0*vdd}
.ic v(xdut.xcol12.xcell5.q)={0*vdd} v(xdut.xcol12.xcell5.qb)={1*vdd}
.ic v(xdut.xcol13.xcell5.q)={1*vdd} v(xdut.xcol13.xcell5.qb)={0*vdd}
.ic v(xdut.xcol14.xcell5.q)={0*vdd} v(xdut.xcol14.xcell5.qb)={1*vdd}
.ic v(xdut.xcol15.xcell5.q)={1*vdd} v(xdut.xcol15.xcell5.qb)={0*vdd}
.ic v(xdut.xcol0.xcell6.q)={1*vdd} v(xdut.xcol0.xcell6.qb)={0*vdd}
.ic v(xdut.xcol1.xcell6.q)={0*vdd} v(xdut.xcol1.xcell6.qb)={1*vdd}
.ic v(xdut.xcol2.xcell6.q)={1*vdd} v(xdut.xcol2.xcell6.qb)={0*vdd}
.ic v(xdut.xcol3.xcell6.q)={0*vdd} v(xdut.xcol3.xcell6.qb)={1*vdd}
.ic v(xdut.xcol4.xcell6.q)={1*vdd} v(xdut.xcol4.xcell6.qb)={0*vdd}
.ic v(xdut.xcol5.xcell6.q)={0*vdd} v(xdut.xcol5.xcell6.qb)={1*vdd}
.ic v(xdut.xcol6.xcell6.q)={1*vdd} v(xdut.xcol6.xcell6.qb)={0*vdd}
.ic v(xdut.xcol7.xcell6.q)={0*vdd} v(xdut.xcol7.xcell6.qb)={1*vdd}
.ic v(xdut.xcol8.xcell6.q)={1*vdd} v(xdut.xcol8.xcell6.qb)={0*vdd}
.ic v(xdut.xcol9.xcell6.q)={0*vdd} v(xdut.xcol9.xcell6.qb)={1*vdd}
.ic v(xdut.xcol10.xcell6.q)={1*vdd} v(xdut.xcol10.xcell6.qb)={0*vdd}
.ic v(xdut.xcol11.xcell6.q)={0*vdd} v(xdut.xcol11.xcell6.qb)={1*vdd}
.ic v(xdut.xcol12.xcell6.q)={1*vdd} v(xdut.xcol12.xcell6.qb)={0*vdd}
.ic v(xdut.xcol13.xcell6.q)={0*vdd} v(xdut.xcol13.xcell6.qb)={1*vdd}
.ic v(xdut.xcol14.xcell6.q)={1*vdd} v(xdut.xcol14.xcell6.qb)={0*vdd}
.ic v(xdut.xcol15.xcell6.q)={0*vdd} v(xdut.xcol15.xcell6.qb)={1*vdd}
.ic v(xdut.xcol0.xcell7.q)={0*vdd} v(xdut.xcol0.xcell7.qb)={1*vdd}
.ic v(xdut.xcol1.xcell7.q)={1*vdd} v(xdut.xcol1.xcell7.qb)={0*vdd}
.ic v(xdut.xcol2.xcell7.q)={0*vdd} v(xdut.xcol2.xcell7.qb)={1*vdd}
.ic v(xdut.xcol3.xcell7.q)={1*vdd} v(xdut.xcol3.xcell7.qb)={0*vdd}
.ic v(xdut.xcol4.xcell7.q)={0*vdd} v(xdut.xcol4.xcell7.qb)={1*vdd}
.ic v(xdut.xcol5.xcell7.q)={1*vdd} v(xdut.xcol5.xcell7.qb)={0*vdd}
.ic v(xdut.xcol6.xcell7.q)={0*vdd} v(xdut.xcol6.xcell7.qb)={1*vdd}
.ic v(xdut.xcol7.xcell7.q)={1*vdd} v(xdut.xcol7.xcell7.qb)={0*vdd}
.ic v(xdut.xcol8.xcell7.q)={0*vdd} v(xdut.xcol8.xcell7.qb)={1*vdd}
.ic v(xdut.xcol9.xcell7.q)={1*vdd} v(xdut.xcol9.xcell7.qb)={0*vdd}
.ic v(xdut.xcol10.xcell7.q)={0*vdd} v(xdut.xcol10.xcell7.qb)={1*vdd}
.ic v(xdut.xcol11.xcell7.q)={1*vdd} v(xdut.xcol11.xcell7.qb)={0*vdd}
.ic v(xdut.xcol12.xcell7.q)={0*vdd} v(xdut.xcol12.xcell7.qb)={1*vdd}
.ic v(xdut.xcol13.xcell7.q)={1*vdd} v(xdut.xcol13.xcell7.qb)={0*vdd}
.ic v(xdut.xcol14.xcell7.q)={0*vdd} v(xdut.xcol14.xcell7.qb)={1*vdd}
.ic v(xdut.xcol15.xcell7.q)={1*vdd} v(xdut.xcol15.xcell7.qb)={0*vdd}
.ic v(xdut.xcol0.xcell8.q)={1*vdd} v(xdut.xcol0.xcell8.qb)={0*vdd}
.ic v(xdut.xcol1.xcell8.q)={0*vdd} v(xdut.xcol1.xcell8.qb)={1*vdd}
.ic v(xdut.xcol2.xcell8.q)={1*vdd} v(xdut.xcol2.xcell8.qb)={0*vdd}
.ic v(xdut.xcol3.xcell8.q)={0*vdd} v(xdut.xcol3.xcell8.qb)={1*vdd}
.ic v(xdut.xcol4.xcell8.q)={1*vdd} v(xdut.xcol4.xcell8.qb)={0*vdd}
.ic v(xdut.xcol5.xcell8.q)={0*vdd} v(xdut.xcol5.xcell8.qb)={1*vdd}
.ic v(xdut.xcol6.xcell8.q)={1*vdd} v(xdut.xcol6.xcell8.qb)={0*vdd}
.ic v(xdut.xcol7.xcell8.q)={0*vdd} v(xdut.xcol7.xcell8.qb)={1*vdd}
.ic v(xdut.xcol8.xcell8.q)={1*vdd} v(xdut.xcol8.xcell8.qb)={0*vdd}
.ic v(xdut.xcol9.xcell8.q)={0*vdd} v(xdut.xcol9.xcell8.qb)={1*vdd}
.ic v(xdut.xcol10.xcell8.q)={1*vdd} v(xdut.xcol10.xcell8.qb)={0*vdd}
.ic v(xdut.xcol11.xcell8.q)={0*vdd} v(xdut.xcol11.xcell8.qb)={1*vdd}
.ic v(xdut.xcol12.xcell8.q)={1*vdd} v(xdut.xcol12.xcell8.qb)={0*vdd}
.ic v(xdut.xcol13.xcell8.q)={0*vdd} v(xdut.xcol13.xcell8.qb)={1*vdd}
.ic v(xdut.xcol14.xcell8.q)={1*vdd} v(xdut.xcol14.xcell8.qb)={0*vdd}
.ic v(xdut.xcol15.xcell8.q)={0*vdd} v(xdut.xcol15.xcell8.qb)={1*vdd}
.ic v(xdut.xcol0.xcell9.q)={0*vdd} v(xdut.xcol0.xcell9.qb)={1*vdd}
.ic v(xdut.xcol1.xcell9.q)={1*vdd} v(xdut.xcol1.xcell9.qb)={0*vdd}
.ic v(xdut.xcol2.xcell9.q)={0*vdd} v(xdut.xcol2.xcell9.qb)={1*vdd}
.ic v(xdut.xcol3.xcell9.q)={1*vdd} v(xdut.xcol3.xcell9.qb)={0*vdd}
.ic v(xdut.xcol4.xcell9.q)={0*vdd} v(xdut.xcol4.xcell9.qb)={1*vdd}
.ic v(xdut.xcol5.xcell9.q)={1*vdd} v(xdut.xcol5.xcell9.qb)={0*vdd}
.ic v(xdut.xcol6.xcell9.q)={0*vdd} v(xdut.xcol6.xcell9.qb)={1*vdd}
.ic v(xdut.xcol7.xcell9.q)={1*vdd} v(xdut.xcol7.xcell9.qb)={0*vdd}
.ic v(xdut.xcol8.xcell9.q)={0*vdd} v(xdut.xcol8.xcell9.qb)={1*vdd}
.ic v(xdut.xcol9.xcell9.q)={1*vdd} v(xdut.xcol9.xcell9.qb)={0*vdd}
.ic v(xdut.xcol10.xcell9.q)={0*vdd} v(xdut.xcol10.xcell9.qb)={1*vdd}
.ic v(xdut.xcol11.xcell9.q)={1*vdd} v(xdut.xcol11.xcell9.qb)={0*vdd}
.ic v(xdut.xcol12.xcell9.q)={0*vdd} v(xdut.xcol12.xcell9.qb)={1*vdd}
.ic v(xdut.xcol13.xcell9.q)={1*vdd} v(xdut.xcol13.xcell9.qb)={0*vdd}
.ic v(xdut.xcol14.xcell9.q)={0*vdd} v(xdut.xcol14.xcell9.qb)={1*vdd}
.ic v(xdut.xcol15.xcell9.q)={1*vdd} v(xdut.xcol15.xcell9.qb)={0*vdd}
.ic v(xdut.xcol0.xcell10.q)={1*vdd} v(xdut.xcol0.xcell10.qb)={0*vdd}
.ic v(xdut.xcol1.xcell10.q)={0*vdd} v(xdut.xcol1.xcell10.qb)={1*vdd}
.ic v(xdut.xcol2.xcell10.q)={1*vdd} v(xdut.xcol2.xcell10.qb)={0*vdd}
.ic v(xdut.xcol3.xcell10.q)={0*vdd} v(xdut.xcol3.xcell10.qb)={1*vdd}
.ic v(xdut.xcol4.xcell10.q)={1*vdd} v(xdut.xcol4.xcell10.qb)={0*vdd}
.ic v(xdut.xcol5.xcell10.q)={0*vdd} v(xdut.xcol5.xcell10.qb)={1*vdd}
.ic v(xdut.xcol6.xcell10.q)={1*vdd} v(xdut.xcol6.xcell10.qb)={0*vdd}
.ic v(xdut.xcol7.xcell10.q)={0*vdd} v(xdut.xcol7.xcell10.qb)={1*vdd}
.ic v(xdut.xcol8.xcell10.q)={1*vdd} v(xdut.xcol8.xcell10.qb)={0*vdd}
.ic v(xdut.xcol9.xcell10.q)={0*vdd} v(xdut.xcol9.xcell10.qb)={1*vdd}
.ic v(xdut.xcol10.xcell10.q)={1*vdd} v(xdut.xcol10.xcell10.qb)={0*vdd}
.ic v(xdut.xcol11.xcell10.q)={0*vdd} v(xdut.xcol11.xcell10.qb)={1*vdd}
.ic v(xdut.xcol12.xcell10.q)={1*vdd} v(xdut.xcol12.xcell10.qb)={0*vdd}
.ic v(xdut.xcol13.xcell10.q)={0*vdd} v(xdut.xcol13.xcell10.qb)={1*vdd}
.ic v(xdut.xcol14.xcell10.q)={1*vdd} v(xdut.xcol14.xcell10.qb)={0*vdd}
.ic v(xdut.xcol15.xcell10.q)={0*vdd} v(xdut.xcol15.xcell10.qb)={1*vdd}
.ic v(xdut.xcol0.xcell11.q)={0*vdd} v(xdut.xcol0.xcell11.qb)={1*vdd}
.ic v(xdut.xcol1.xcell11.q)={1*vdd} v(xdut.xcol1.xcell11.qb)={0*vdd}
.ic v(xdut.xcol2.xcell11.q)={0*vdd} v(xdut.xcol2.xcell11.qb)={1*vdd}
.ic v(xdut.xcol3.xcell11.q)={1*vdd} v(xdut.xcol3.xcell11.qb)={0*vdd}
.ic v(xdut.xcol4.xcell11.q)={0*vdd} v(xdut.xcol4.xcell11.qb)={1*vdd}
.ic v(xdut.xcol5.xcell11.q)={1*vdd} v(xdut.xcol5.xcell11.qb)={0*vdd}
.ic v(xdut.xcol6.xcell11.q)={0*vdd} v(xdut.xcol6.xcell11.qb)={1*vdd}
.ic v(xdut.xcol7.xcell11.q)={1*vdd} v(xdut.xcol7.xcell11.qb)={0*vdd}
.ic v(xdut.xcol8.xcell11.q)={0*vdd} v(xdut.xcol8.xcell11.qb)={1*vdd}
.ic v(xdut.xcol9.xcell11.q)={1*vdd} v(xdut.xcol9.xcell11.qb)={0*vdd}
.ic v(xdut.xcol10.xcell11.q)={0*vdd} v(xdut.xcol10.xcell11.qb)={1*vdd}
.ic v(xdut.xcol11.xcell11.q)={1*vdd} v(xdut.xcol11.xcell11.qb)={0*vdd}
.ic v(xdut.xcol12.xcell11.q)={0*vdd} v(xdut.xcol12.xcell11.qb)={1*vdd}
.ic v(xdut.xcol13.xcell11.q)={1*vdd} v(xdut.xcol13.xcell11.qb)={0*vdd}
.ic v(xdut.xcol14.xcell11.q)={0*vdd} v(xdut.xcol14.xcell11.qb)={1*vdd}
.ic v(xdut.xcol15.xcell11.q)={1*vdd} v(xdut.xcol15.xcell11.qb)={0*vdd}
.ic v(xdut.xcol0.xcell12.q)={1*vdd} v(xdut.xcol0.xcell12.qb)={0*vdd}
.ic v(xdut.xcol1.xcell12.q)={0*vdd} v(xdut.xcol1.xcell12.qb)={1*vdd}
.ic v(xdut.xcol2.xcell12.q)={1*vdd} v(xdut.xcol2.xcell12.qb)={0*vdd}
.ic v(xdut.xcol3.xcell12.q)={0*vdd} v(xdut.xcol3.xcell12.qb)={1*vdd}
.ic v(xdut.xcol4.xcell12.q)={1*vdd} v(xdut.xcol4.xcell12.qb)={0*vdd}
.ic v(xdut.xcol5.xcell12.q)={0*vdd} v(xdut.xcol5.xcell12.qb)={1*vdd}
.ic v(xdut.xcol6.xcell12.q)={1*vdd} v(xdut.xcol6.xcell12.qb)={0*vdd}
.ic v(xdut.xcol7.xcell12.q)={0*vdd} v(xdut.xcol7.xcell12.qb)={1*vdd}
.ic v(xdut.xcol8.xcell12.q)={1*vdd} v(xdut.xcol8.xcell12.qb)={0*vdd}
.ic v(xdut.xcol9.xcell12.q)={0*vdd} v(xdut.xcol9.xcell12.qb)={1*vdd}
.ic v(xdut.xcol10.xcell12.q)={1*vdd} v(xdut.xcol10.xcell12.qb)={0*vdd}
.ic v(xdut.xcol11.xcell12.q)={0*vdd} v(xdut.xcol11.xcell12.qb)={1*vdd}
.ic v(xdut.xcol12.xcell12.q)={1*vdd} v(xdut.xcol12.xcell12.qb)={0*vdd}
.ic v(xdut.xcol13.xcell12.q)={0*vdd} v(xdut.xcol13.xcell12.qb)={1*vdd}
.ic v(xdut.xcol14.xcell12.q)={1*vdd} v(xdut.xcol14.xcell12.qb)={0*vdd}
.ic v(xdut.xcol15.xcell12.q)={0*vdd} v(xdut.xcol15.xcell12.qb)={1*vdd}
.ic v(xdut.xcol0.xcell13.q)={0*vdd} v(xdut.xcol0.xcell13.qb)={1*vdd}
.ic v(xdut.xcol1.xcell13.q)={1*vdd} v(xdut.xcol1.xcell13.qb)={0*vdd}
.ic v(xdut.xcol2.xcell13.q)={0*vdd} v(xdut.xcol2.xcell13.qb)={1*vdd}
.ic v(xdut.xcol3.xcell13.q)={1*vdd} v(xdut.xcol3.xcell13.qb)={0*vdd}
.ic v(xdut.xcol4.xcell13.q)={0*vdd} v(xdut.xcol4.xcell13.qb)={1*vdd}
.ic v(xdut.xcol5.xcell13.q)={1*vdd} v(xdut.xcol5.xcell13.qb)={0*vdd}
.ic v(xdut.xcol6.xcell13.q)={0*vdd} v(xdut.xcol6.xcell13.qb)={1*vdd}
.ic v(xdut.xcol7.xcell13.q)={1*vdd} v(xdut.xcol7.xcell13.qb)={0*vdd}
.ic v(xdut.xcol8.xcell13.q)={0*vdd} v(xdut.xcol8.xcell13.qb)={1*vdd}
.ic v(xdut.xcol9.xcell13.q)={1*vdd} v(xdut.xcol9.xcell13.qb)={0*vdd}
.ic v(xdut.xcol10.xcell13.q)={0*vdd} v(xdut.xcol10.xcell13.qb)={1*vdd}
.ic v(xdut.xcol11.xcell13.q)={1*vdd} v(xdut.xcol11.xcell13.qb)={0*vdd}
.ic v(xdut.xcol12.xcell13.q)={0*vdd} v(xdut.xcol12.xcell13.qb)={1*vdd}
.ic v(xdut.xcol13.xcell13.q)={1*vdd} v(xdut.xcol13.xcell13.qb)={0*vdd}
.ic v(xdut.xcol14.xcell13.q)={0*vdd} v(xdut.xcol14.xcell13.qb)={1*vdd}
.ic v(xdut.xcol15.xcell13.q)={1*vdd} v(xdut.xcol15.xcell13.qb)={0*vdd}
.ic v(xdut.xcol0.xcell14.q)={1*vdd} v(xdut.xcol0.xcell14.qb)={0*vdd}
.ic v(xdut.xcol1.xcell14.q)={0*vdd} v(xdut.xcol1.xcell14.qb)={1*vdd}
.ic v(xdut.xcol2.xcell14.q)={1*vdd} v(xdut.xcol2.xcell14.qb)={0*vdd}
.ic v(xdut.xcol3.xcell14.q)={0*vdd} v(xdut.xcol3.xcell14.qb)={1*vdd}
.ic v(xdut.xcol4.xcell14.q)={1*vdd} v(xdut.xcol4.xcell14.qb)={0*vdd}
.ic v(xdut.xcol5.xcell14.q)={0*vdd} v(xdut.xcol5.xcell14.qb)={1*vdd}
.ic v(xdut.xcol6.xcell14.q)={1*vdd} v(xdut.xcol6.xcell14.qb)={0*vdd}
.ic v(xdut.xcol7.xcell14.q)={0*vdd} v(xdut.xcol7.xcell14.qb)={1*vdd}
.ic v(xdut.xcol8.xcell14.q)={1*vdd} v(xdut.xcol8.xcell14.qb)={0*vdd}
.ic v(xdut.xcol9.xcell14.q)={0*vdd} v(xdut.xcol9.xcell14.qb)={1*vdd}
.ic v(xdut.xcol10.xcell14.q)={1*vdd} v(xdut.xcol10.xcell14.qb)={0*vdd}
.ic v(xdut.xcol11.xcell14.q)={0*vdd} v(xdut.xcol11.xcell14.qb)={1*vdd}
.ic v(xdut.xcol12.xcell14.q)={1*vdd} v(xdut.xcol12.xcell14.qb)={0*vdd}
.ic v(xdut.xcol13.xcell14.q)={0*vdd} v(xdut.xcol13.xcell14.qb)={1*vdd}
.ic v(xdut.xcol14.xcell14.q)={1*vdd} v(xdut.xcol14.xcell14.qb)={0*vdd}
.ic v(xdut.xcol15.xcell14.q)={0*vdd} v(xdut.xcol15.xcell14.qb)={1*vdd}
.ic v(xdut.xcol0.xcell15.q)={0*vdd} v(xdut.xcol0.xcell15.qb)={1*vdd}
.ic v(xdut.xcol1.xcell15.q)={1*vdd} v(xdut.xcol1.xcell15.qb)={0*vdd}
.ic v(xdut.xcol2.xcell15.q)={0*vdd} v(xdut.xcol2.xcell15.qb)={1*vdd}
.ic v(xdut.xcol3.xcell15.q)={1*vdd} v(xdut.xcol3.xcell15.qb)={0*vdd}
.ic v(xdut.xcol4.xcell15.q)={0*vdd} v(xdut.xcol4.xcell15.qb)={1*vdd}
.ic v(xdut.xcol5.xcell15.q)={1*vdd} v(xdut.xcol5.xcell15.qb)={0*vdd}
.ic v(xdut.xcol6.xcell15.q)={0*vdd} v(xdut.xcol6.xcell15.qb)={1*vdd}
.ic v(xdut.xcol7.xcell15.q)={1*vdd} v(xdut.xcol7.xcell15.qb)={0*vdd}
.ic v(xdut.xcol8.xcell15.q)={0*vdd} v(xdut.xcol8.xcell15.qb)={1*vdd}
.ic v(xdut.xcol9.xcell15.q)={1*vdd} v(xdut.xcol9.xcell15.qb)={0*vdd}
.ic v(xdut.xcol10.xcell15.q)={0*vdd} v(xdut.xcol10.xcell15.qb)={1*vdd}
.ic v(xdut.xcol11.xcell15.q)={1*vdd} v(xdut.xcol11.xcell15.qb)={0*vdd}
.ic v(xdut.xcol12.xcell15.q)={0*vdd} v(xdut.xcol12.xcell15.qb)={1*vdd}
.ic v(xdut.xcol13.xcell15.q)={1*vdd} v(xdut.xcol13.xcell15.qb)={0*vdd}
.ic v(xdut.xcol14.xcell15.q)={0*vdd} v(xdut.xcol14.xcell15.qb)={1*vdd}
.ic v(xdut.xcol15.xcell15.q)={1*vdd} v(xdut.xcol15.xcell15.qb)={0*vdd}

.option klu bypass=1

.control
set num_threads=1
save clk vdd sleep dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 0.25n 250n
let half = v(vdd)[0]/2
set halfv = $&half
let highv = v(vdd)[0]*0.9
set highvv = $&highv
meas tran sleep_fall when v(sleep)=$halfv fall=1 td=89n
meas tran w0 when v(dout0)=$highvv rise=1 td=89n
let last0 = w0
meas tran w2 when v(dout2)=$highvv rise=1 td=89n
let last2 = (last0 + w2 + abs(last0 - w2))/2
meas tran w5 when v(dout5)=$highvv rise=1 td=89n
let last5 = (last2 + w5 + abs(last2 - w5))/2
meas tran w7 when v(dout7)=$highvv rise=1 td=89n
let last7 = (last5 + w7 + abs(last5 - w7))/2
meas tran w8 when v(dout8)=$highvv rise=1 td=89n
let last8 = (last7 + w8 + abs(last7 - w8))/2
meas tran w10 when v(dout10)=$highvv rise=1 td=89n
let last10 = (last8 + w10 + abs(last8 - w10))/2
meas tran w13 when v(dout13)=$highvv rise=1 td=89n
let last13 = (last10 + w13 + abs(last10 - w13))/2
meas tran w15 when v(dout15)=$highvv rise=1 td=89n
let last15 = (last13 + w15 + abs(last13 - w15))/2
let wake_ns = (last15 - sleep_fall)*1e9
print wake_ns
let matched = 0
meas tran e0 find v(dout0) at=249.5n
let matched = matched + (e0 gt half)
meas tran e1 find v(dout1) at=249.5n
let matched = matched + (e1 lt half)
meas tran e2 find v(dout2) at=249.5n
let matched = matched + (e2 gt half)
meas tran e3 find v(dout3) at=249.5n
let matched = matched + (e3 lt half)
meas tran e4 find v(dout4) at=249.5n
let matched = matched + (e4 lt half)
meas tran e5 find v(dout5) at=249.5n
let matched = matched + (e5 gt half)
meas tran e6 find v(dout6) at=249.5n
let matched = matched + (e6 lt half)
meas tran e7 find v(dout7) at=249.5n
let matched = matched + (e7 gt half)
meas tran e8 find v(dout8) at=249.5n
let matched = matched + (e8 gt half)
meas tran e9 find v(dout9) at=249.5n
let matched = matched + (e9 lt half)
meas tran e10 find v(dout10) at=249.5n
let matched = matched + (e10 gt half)
meas tran e11 find v(dout11) at=249.5n
let matched = matched + (e11 lt half)
meas tran e12 find v(dout12) at=249.5n
let matched = matched + (e12 lt half)
meas tran e13 find v(dout13) at=249.5n
let matched = matched + (e13 gt half)
meas tran e14 find v(dout14) at=249.5n
let matched = matched + (e14 lt half)
meas tran e15 find v(dout15) at=249.5n
let matched = matched + (e15 gt half)
let wake_bit_errors = 16 - matched
print wake_bit_errors
.endc
.end
