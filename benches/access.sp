* read access and bitline split (typed out by benches/generate.py)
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
vd_ce d_ce 0 pwl(0n {0*vdd} 120n {0*vdd} 120.1n {1*vdd} 220n {1*vdd} 220.1n {0*vdd})
xff_ce clk d_ce 0 0 vbench vbench ce sky130_fd_sc_hd__dfxtp_1
vd_we d_we 0 pwl(0n {0*vdd} 120n {0*vdd} 120.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
xff_we clk d_we 0 0 vbench vbench we sky130_fd_sc_hd__dfxtp_1
vd_a0 d_a0 0 pwl(0n {0*vdd} 120n {0*vdd} 120.1n {1*vdd} 140n {1*vdd} 140.1n {0*vdd} 160n {0*vdd} 160.1n {1*vdd} 180n {1*vdd} 180.1n {0*vdd} 200n {0*vdd} 200.1n {1*vdd} 220n {1*vdd} 220.1n {0*vdd})
xff_a0 clk d_a0 0 0 vbench vbench a0 sky130_fd_sc_hd__dfxtp_1
vd_a1 d_a1 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd})
xff_a1 clk d_a1 0 0 vbench vbench a1 sky130_fd_sc_hd__dfxtp_1
vd_a2 d_a2 0 pwl(0n {0*vdd})
xff_a2 clk d_a2 0 0 vbench vbench a2 sky130_fd_sc_hd__dfxtp_1
vd_a3 d_a3 0 pwl(0n {0*vdd})
xff_a3 clk d_a3 0 0 vbench vbench a3 sky130_fd_sc_hd__dfxtp_1
vd_din0 d_din0 0 pwl(0n {0*vdd} 120n {0*vdd} 120.1n {1*vdd} 140n {1*vdd} 140.1n {0*vdd})
xff_din0 clk d_din0 0 0 vbench vbench din0 sky130_fd_sc_hd__dfxtp_1
vd_din1 d_din1 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
xff_din1 clk d_din1 0 0 vbench vbench din1 sky130_fd_sc_hd__dfxtp_1
vd_din2 d_din2 0 pwl(0n {0*vdd} 120n {0*vdd} 120.1n {1*vdd} 140n {1*vdd} 140.1n {0*vdd})
xff_din2 clk d_din2 0 0 vbench vbench din2 sky130_fd_sc_hd__dfxtp_1
vd_din3 d_din3 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
xff_din3 clk d_din3 0 0 vbench vbench din3 sky130_fd_sc_hd__dfxtp_1
vd_din4 d_din4 0 pwl(0n {0*vdd} 120n {0*vdd} 120.1n {1*vdd} 140n {1*vdd} 140.1n {0*vdd})
xff_din4 clk d_din4 0 0 vbench vbench din4 sky130_fd_sc_hd__dfxtp_1
vd_din5 d_din5 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
xff_din5 clk d_din5 0 0 vbench vbench din5 sky130_fd_sc_hd__dfxtp_1
vd_din6 d_din6 0 pwl(0n {0*vdd} 120n {0*vdd} 120.1n {1*vdd} 140n {1*vdd} 140.1n {0*vdd})
xff_din6 clk d_din6 0 0 vbench vbench din6 sky130_fd_sc_hd__dfxtp_1
vd_din7 d_din7 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
xff_din7 clk d_din7 0 0 vbench vbench din7 sky130_fd_sc_hd__dfxtp_1
vd_din8 d_din8 0 pwl(0n {0*vdd} 120n {0*vdd} 120.1n {1*vdd} 140n {1*vdd} 140.1n {0*vdd})
xff_din8 clk d_din8 0 0 vbench vbench din8 sky130_fd_sc_hd__dfxtp_1
vd_din9 d_din9 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
xff_din9 clk d_din9 0 0 vbench vbench din9 sky130_fd_sc_hd__dfxtp_1
vd_din10 d_din10 0 pwl(0n {0*vdd} 120n {0*vdd} 120.1n {1*vdd} 140n {1*vdd} 140.1n {0*vdd})
xff_din10 clk d_din10 0 0 vbench vbench din10 sky130_fd_sc_hd__dfxtp_1
vd_din11 d_din11 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
xff_din11 clk d_din11 0 0 vbench vbench din11 sky130_fd_sc_hd__dfxtp_1
vd_din12 d_din12 0 pwl(0n {0*vdd} 120n {0*vdd} 120.1n {1*vdd} 140n {1*vdd} 140.1n {0*vdd})
xff_din12 clk d_din12 0 0 vbench vbench din12 sky130_fd_sc_hd__dfxtp_1
vd_din13 d_din13 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
xff_din13 clk d_din13 0 0 vbench vbench din13 sky130_fd_sc_hd__dfxtp_1
vd_din14 d_din14 0 pwl(0n {0*vdd} 120n {0*vdd} 120.1n {1*vdd} 140n {1*vdd} 140.1n {0*vdd})
xff_din14 clk d_din14 0 0 vbench vbench din14 sky130_fd_sc_hd__dfxtp_1
vd_din15 d_din15 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
xff_din15 clk d_din15 0 0 vbench vbench din15 sky130_fd_sc_hd__dfxtp_1
vd_sleep d_sleep 0 pwl(0n {0*vdd})
xff_sleep clk d_sleep 0 0 vbench vbench sleep sky130_fd_sc_hd__dfxtp_1

* dout loads: 10 fF of wire and the reader's flip-flop, through a 0 V meter
vm_dout0 dout0 load0 0
cw_dout0 load0 0 10f
xreader0 clk load0 0 0 vbench vbench q_reader0 sky130_fd_sc_hd__dfxtp_1
vm_dout1 dout1 load1 0
cw_dout1 load1 0 10f
xreader1 clk load1 0 0 vbench vbench q_reader1 sky130_fd_sc_hd__dfxtp_1
vm_dout2 dout2 load2 0
cw_dout2 load2 0 10f
xreader2 clk load2 0 0 vbench vbench q_reader2 sky130_fd_sc_hd__dfxtp_1
vm_dout3 dout3 load3 0
cw_dout3 load3 0 10f
xreader3 clk load3 0 0 vbench vbench q_reader3 sky130_fd_sc_hd__dfxtp_1
vm_dout4 dout4 load4 0
cw_dout4 load4 0 10f
xreader4 clk load4 0 0 vbench vbench q_reader4 sky130_fd_sc_hd__dfxtp_1
vm_dout5 dout5 load5 0
cw_dout5 load5 0 10f
xreader5 clk load5 0 0 vbench vbench q_reader5 sky130_fd_sc_hd__dfxtp_1
vm_dout6 dout6 load6 0
cw_dout6 load6 0 10f
xreader6 clk load6 0 0 vbench vbench q_reader6 sky130_fd_sc_hd__dfxtp_1
vm_dout7 dout7 load7 0
cw_dout7 load7 0 10f
xreader7 clk load7 0 0 vbench vbench q_reader7 sky130_fd_sc_hd__dfxtp_1
vm_dout8 dout8 load8 0
cw_dout8 load8 0 10f
xreader8 clk load8 0 0 vbench vbench q_reader8 sky130_fd_sc_hd__dfxtp_1
vm_dout9 dout9 load9 0
cw_dout9 load9 0 10f
xreader9 clk load9 0 0 vbench vbench q_reader9 sky130_fd_sc_hd__dfxtp_1
vm_dout10 dout10 load10 0
cw_dout10 load10 0 10f
xreader10 clk load10 0 0 vbench vbench q_reader10 sky130_fd_sc_hd__dfxtp_1
vm_dout11 dout11 load11 0
cw_dout11 load11 0 10f
xreader11 clk load11 0 0 vbench vbench q_reader11 sky130_fd_sc_hd__dfxtp_1
vm_dout12 dout12 load12 0
cw_dout12 load12 0 10f
xreader12 clk load12 0 0 vbench vbench q_reader12 sky130_fd_sc_hd__dfxtp_1
vm_dout13 dout13 load13 0
cw_dout13 load13 0 10f
xreader13 clk load13 0 0 vbench vbench q_reader13 sky130_fd_sc_hd__dfxtp_1
vm_dout14 dout14 load14 0
cw_dout14 load14 0 10f
xreader14 clk load14 0 0 vbench vbench q_reader14 sky130_fd_sc_hd__dfxtp_1
vm_dout15 dout15 load15 0
cw_dout15 load15 0 10f
xreader15 clk load15 0 0 vbench vbench q_reader15 sky130_fd_sc_hd__dfxtp_1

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
.ic v(xdut.xcol0.xcell3.q)={0*vdd} v(xdut.xcol0.xcell3.qb)={1*vdd}
.ic v(xdut.xcol1.xcell3.q)={1*vdd} v(xdut.xcol1.xcell3.qb)={0*vdd}
.ic v(xdut.xcol2.xcell3.q)={0*vdd} v(xdut.xcol2.xcell3.qb)={1*vdd}
.ic v(xdut.xcol3.xcell3.q)={1*vdd} v(xdut.xcol3.xcell3.qb)={0*vdd}
.ic v(xdut.xcol4.xcell3.q)={0*vdd} v(xdut.xcol4.xcell3.qb)={1*vdd}
.ic v(xdut.xcol5.xcell3.q)={1*vdd} v(xdut.xcol5.xcell3.qb)={0*vdd}
.ic v(xdut.xcol6.xcell3.q)={0*vdd} v(xdut.xcol6.xcell3.qb)={1*vdd}
.ic v(xdut.xcol7.xcell3.q)={1*vdd} v(xdut.xcol7.xcell3.qb)={0*vdd}
.ic v(xdut.xcol8.xcell3.q)={0*vdd} v(xdut.xcol8.xcell3.qb)={1*vdd}
.ic v(xdut.xcol9.xcell3.q)={1*vdd} v(xdut.xcol9.xcell3.qb)={0*vdd}
.ic v(xdut.xcol10.xcell3.q)={0*vdd} v(xdut.xcol10.xcell3.qb)={1*vdd}
.ic v(xdut.xcol11.xcell3.q)={1*vdd} v(xdut.xcol11.xcell3.qb)={0*vdd}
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
save clk vdd sleep dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 xdut.sae xdut.xcol0.bl xdut.xcol0.blb xdut.xcol1.bl xdut.xcol1.blb xdut.xcol2.bl xdut.xcol2.blb xdut.xcol3.bl xdut.xcol3.blb xdut.xcol4.bl xdut.xcol4.blb xdut.xcol5.bl xdut.xcol5.blb xdut.xcol6.bl xdut.xcol6.blb xdut.xcol7.bl xdut.xcol7.blb xdut.xcol8.bl xdut.xcol8.blb xdut.xcol9.bl xdut.xcol9.blb xdut.xcol10.bl xdut.xcol10.blb xdut.xcol11.bl xdut.xcol11.blb xdut.xcol12.bl xdut.xcol12.blb xdut.xcol13.bl xdut.xcol13.blb xdut.xcol14.bl xdut.xcol14.blb xdut.xcol15.bl xdut.xcol15.blb
tran 0.1n 251n
let half = v(vdd)[0]/2
set halfv = $&half
let matched = 0
meas tran r9b0 find v(dout0) at=209.5n
let matched = matched + (r9b0 gt half)
meas tran r9b1 find v(dout1) at=209.5n
let matched = matched + (r9b1 lt half)
meas tran r9b2 find v(dout2) at=209.5n
let matched = matched + (r9b2 gt half)
meas tran r9b3 find v(dout3) at=209.5n
let matched = matched + (r9b3 lt half)
meas tran r9b4 find v(dout4) at=209.5n
let matched = matched + (r9b4 gt half)
meas tran r9b5 find v(dout5) at=209.5n
let matched = matched + (r9b5 lt half)
meas tran r9b6 find v(dout6) at=209.5n
let matched = matched + (r9b6 gt half)
meas tran r9b7 find v(dout7) at=209.5n
let matched = matched + (r9b7 lt half)
meas tran r9b8 find v(dout8) at=209.5n
let matched = matched + (r9b8 gt half)
meas tran r9b9 find v(dout9) at=209.5n
let matched = matched + (r9b9 lt half)
meas tran r9b10 find v(dout10) at=209.5n
let matched = matched + (r9b10 gt half)
meas tran r9b11 find v(dout11) at=209.5n
let matched = matched + (r9b11 lt half)
meas tran r9b12 find v(dout12) at=209.5n
let matched = matched + (r9b12 gt half)
meas tran r9b13 find v(dout13) at=209.5n
let matched = matched + (r9b13 lt half)
meas tran r9b14 find v(dout14) at=209.5n
let matched = matched + (r9b14 gt half)
meas tran r9b15 find v(dout15) at=209.5n
let matched = matched + (r9b15 lt half)
meas tran r10b0 find v(dout0) at=229.5n
let matched = matched + (r10b0 lt half)
meas tran r10b1 find v(dout1) at=229.5n
let matched = matched + (r10b1 gt half)
meas tran r10b2 find v(dout2) at=229.5n
let matched = matched + (r10b2 lt half)
meas tran r10b3 find v(dout3) at=229.5n
let matched = matched + (r10b3 gt half)
meas tran r10b4 find v(dout4) at=229.5n
let matched = matched + (r10b4 lt half)
meas tran r10b5 find v(dout5) at=229.5n
let matched = matched + (r10b5 gt half)
meas tran r10b6 find v(dout6) at=229.5n
let matched = matched + (r10b6 lt half)
meas tran r10b7 find v(dout7) at=229.5n
let matched = matched + (r10b7 gt half)
meas tran r10b8 find v(dout8) at=229.5n
let matched = matched + (r10b8 lt half)
meas tran r10b9 find v(dout9) at=229.5n
let matched = matched + (r10b9 gt half)
meas tran r10b10 find v(dout10) at=229.5n
let matched = matched + (r10b10 lt half)
meas tran r10b11 find v(dout11) at=229.5n
let matched = matched + (r10b11 gt half)
meas tran r10b12 find v(dout12) at=229.5n
let matched = matched + (r10b12 lt half)
meas tran r10b13 find v(dout13) at=229.5n
let matched = matched + (r10b13 gt half)
meas tran r10b14 find v(dout14) at=229.5n
let matched = matched + (r10b14 lt half)
meas tran r10b15 find v(dout15) at=229.5n
let matched = matched + (r10b15 gt half)
meas tran r11b0 find v(dout0) at=249.5n
let matched = matched + (r11b0 gt half)
meas tran r11b1 find v(dout1) at=249.5n
let matched = matched + (r11b1 lt half)
meas tran r11b2 find v(dout2) at=249.5n
let matched = matched + (r11b2 gt half)
meas tran r11b3 find v(dout3) at=249.5n
let matched = matched + (r11b3 lt half)
meas tran r11b4 find v(dout4) at=249.5n
let matched = matched + (r11b4 gt half)
meas tran r11b5 find v(dout5) at=249.5n
let matched = matched + (r11b5 lt half)
meas tran r11b6 find v(dout6) at=249.5n
let matched = matched + (r11b6 gt half)
meas tran r11b7 find v(dout7) at=249.5n
let matched = matched + (r11b7 lt half)
meas tran r11b8 find v(dout8) at=249.5n
let matched = matched + (r11b8 gt half)
meas tran r11b9 find v(dout9) at=249.5n
let matched = matched + (r11b9 lt half)
meas tran r11b10 find v(dout10) at=249.5n
let matched = matched + (r11b10 gt half)
meas tran r11b11 find v(dout11) at=249.5n
let matched = matched + (r11b11 lt half)
meas tran r11b12 find v(dout12) at=249.5n
let matched = matched + (r11b12 gt half)
meas tran r11b13 find v(dout13) at=249.5n
let matched = matched + (r11b13 lt half)
meas tran r11b14 find v(dout14) at=249.5n
let matched = matched + (r11b14 gt half)
meas tran r11b15 find v(dout15) at=249.5n
let matched = matched + (r11b15 lt half)
let bit_errors = 48 - matched
print bit_errors
let lowv = v(vdd)[0]*0.1
set lowvv = $&lowv
let highv = v(vdd)[0]*0.9
set highvv = $&highv
let split0 = abs(v(xdut.xcol0.bl) - v(xdut.xcol0.blb))
let split1 = abs(v(xdut.xcol1.bl) - v(xdut.xcol1.blb))
let split2 = abs(v(xdut.xcol2.bl) - v(xdut.xcol2.blb))
let split3 = abs(v(xdut.xcol3.bl) - v(xdut.xcol3.blb))
let split4 = abs(v(xdut.xcol4.bl) - v(xdut.xcol4.blb))
let split5 = abs(v(xdut.xcol5.bl) - v(xdut.xcol5.blb))
let split6 = abs(v(xdut.xcol6.bl) - v(xdut.xcol6.blb))
let split7 = abs(v(xdut.xcol7.bl) - v(xdut.xcol7.blb))
let split8 = abs(v(xdut.xcol8.bl) - v(xdut.xcol8.blb))
let split9 = abs(v(xdut.xcol9.bl) - v(xdut.xcol9.blb))
let split10 = abs(v(xdut.xcol10.bl) - v(xdut.xcol10.blb))
let split11 = abs(v(xdut.xcol11.bl) - v(xdut.xcol11.blb))
let split12 = abs(v(xdut.xcol12.bl) - v(xdut.xcol12.blb))
let split13 = abs(v(xdut.xcol13.bl) - v(xdut.xcol13.blb))
let split14 = abs(v(xdut.xcol14.bl) - v(xdut.xcol14.blb))
let split15 = abs(v(xdut.xcol15.bl) - v(xdut.xcol15.blb))
meas tran clk10 when v(clk)=$halfv rise=1 td=209n
meas tran t10b0 when v(dout0)=$lowvv fall=1 td=209n
let latest10b0 = (t10b0 - clk10)
meas tran s10b0 find split0 when v(xdut.sae)=$halfv rise=1 td=209n to=230n
let least10b0 = s10b0
meas tran t10b1 when v(dout1)=$highvv rise=1 td=209n
let latest10b1 = (latest10b0 + (t10b1 - clk10) + abs(latest10b0 - (t10b1 - clk10)))/2
meas tran s10b1 find split1 when v(xdut.sae)=$halfv rise=1 td=209n to=230n
let least10b1 = (least10b0 + s10b1 - abs(least10b0 - s10b1))/2
meas tran t10b2 when v(dout2)=$lowvv fall=1 td=209n
let latest10b2 = (latest10b1 + (t10b2 - clk10) + abs(latest10b1 - (t10b2 - clk10)))/2
meas tran s10b2 find split2 when v(xdut.sae)=$halfv rise=1 td=209n to=230n
let least10b2 = (least10b1 + s10b2 - abs(least10b1 - s10b2))/2
meas tran t10b3 when v(dout3)=$highvv rise=1 td=209n
let latest10b3 = (latest10b2 + (t10b3 - clk10) + abs(latest10b2 - (t10b3 - clk10)))/2
meas tran s10b3 find split3 when v(xdut.sae)=$halfv rise=1 td=209n to=230n
let least10b3 = (least10b2 + s10b3 - abs(least10b2 - s10b3))/2
meas tran t10b4 when v(dout4)=$lowvv fall=1 td=209n
let latest10b4 = (latest10b3 + (t10b4 - clk10) + abs(latest10b3 - (t10b4 - clk10)))/2
meas tran s10b4 find split4 when v(xdut.sae)=$halfv rise=1 td=209n to=230n
let least10b4 = (least10b3 + s10b4 - abs(least10b3 - s10b4))/2
meas tran t10b5 when v(dout5)=$highvv rise=1 td=209n
let latest10b5 = (latest10b4 + (t10b5 - clk10) + abs(latest10b4 - (t10b5 - clk10)))/2
meas tran s10b5 find split5 when v(xdut.sae)=$halfv rise=1 td=209n to=230n
let least10b5 = (least10b4 + s10b5 - abs(least10b4 - s10b5))/2
meas tran t10b6 when v(dout6)=$lowvv fall=1 td=209n
let latest10b6 = (latest10b5 + (t10b6 - clk10) + abs(latest10b5 - (t10b6 - clk10)))/2
meas tran s10b6 find split6 when v(xdut.sae)=$halfv rise=1 td=209n to=230n
let least10b6 = (least10b5 + s10b6 - abs(least10b5 - s10b6))/2
meas tran t10b7 when v(dout7)=$highvv rise=1 td=209n
let latest10b7 = (latest10b6 + (t10b7 - clk10) + abs(latest10b6 - (t10b7 - clk10)))/2
meas tran s10b7 find split7 when v(xdut.sae)=$halfv rise=1 td=209n to=230n
let least10b7 = (least10b6 + s10b7 - abs(least10b6 - s10b7))/2
meas tran t10b8 when v(dout8)=$lowvv fall=1 td=209n
let latest10b8 = (latest10b7 + (t10b8 - clk10) + abs(latest10b7 - (t10b8 - clk10)))/2
meas tran s10b8 find split8 when v(xdut.sae)=$halfv rise=1 td=209n to=230n
let least10b8 = (least10b7 + s10b8 - abs(least10b7 - s10b8))/2
meas tran t10b9 when v(dout9)=$highvv rise=1 td=209n
let latest10b9 = (latest10b8 + (t10b9 - clk10) + abs(latest10b8 - (t10b9 - clk10)))/2
meas tran s10b9 find split9 when v(xdut.sae)=$halfv rise=1 td=209n to=230n
let least10b9 = (least10b8 + s10b9 - abs(least10b8 - s10b9))/2
meas tran t10b10 when v(dout10)=$lowvv fall=1 td=209n
let latest10b10 = (latest10b9 + (t10b10 - clk10) + abs(latest10b9 - (t10b10 - clk10)))/2
meas tran s10b10 find split10 when v(xdut.sae)=$halfv rise=1 td=209n to=230n
let least10b10 = (least10b9 + s10b10 - abs(least10b9 - s10b10))/2
meas tran t10b11 when v(dout11)=$highvv rise=1 td=209n
let latest10b11 = (latest10b10 + (t10b11 - clk10) + abs(latest10b10 - (t10b11 - clk10)))/2
meas tran s10b11 find split11 when v(xdut.sae)=$halfv rise=1 td=209n to=230n
let least10b11 = (least10b10 + s10b11 - abs(least10b10 - s10b11))/2
meas tran t10b12 when v(dout12)=$lowvv fall=1 td=209n
let latest10b12 = (latest10b11 + (t10b12 - clk10) + abs(latest10b11 - (t10b12 - clk10)))/2
meas tran s10b12 find split12 when v(xdut.sae)=$halfv rise=1 td=209n to=230n
let least10b12 = (least10b11 + s10b12 - abs(least10b11 - s10b12))/2
meas tran t10b13 when v(dout13)=$highvv rise=1 td=209n
let latest10b13 = (latest10b12 + (t10b13 - clk10) + abs(latest10b12 - (t10b13 - clk10)))/2
meas tran s10b13 find split13 when v(xdut.sae)=$halfv rise=1 td=209n to=230n
let least10b13 = (least10b12 + s10b13 - abs(least10b12 - s10b13))/2
meas tran t10b14 when v(dout14)=$lowvv fall=1 td=209n
let latest10b14 = (latest10b13 + (t10b14 - clk10) + abs(latest10b13 - (t10b14 - clk10)))/2
meas tran s10b14 find split14 when v(xdut.sae)=$halfv rise=1 td=209n to=230n
let least10b14 = (least10b13 + s10b14 - abs(least10b13 - s10b14))/2
meas tran t10b15 when v(dout15)=$highvv rise=1 td=209n
let latest10b15 = (latest10b14 + (t10b15 - clk10) + abs(latest10b14 - (t10b15 - clk10)))/2
meas tran s10b15 find split15 when v(xdut.sae)=$halfv rise=1 td=209n to=230n
let least10b15 = (least10b14 + s10b15 - abs(least10b14 - s10b15))/2
meas tran clk11 when v(clk)=$halfv rise=1 td=229n
meas tran t11b0 when v(dout0)=$highvv rise=1 td=229n
let latest11b0 = (latest10b15 + (t11b0 - clk11) + abs(latest10b15 - (t11b0 - clk11)))/2
meas tran s11b0 find split0 when v(xdut.sae)=$halfv rise=1 td=229n to=250n
let least11b0 = (least10b15 + s11b0 - abs(least10b15 - s11b0))/2
meas tran t11b1 when v(dout1)=$lowvv fall=1 td=229n
let latest11b1 = (latest11b0 + (t11b1 - clk11) + abs(latest11b0 - (t11b1 - clk11)))/2
meas tran s11b1 find split1 when v(xdut.sae)=$halfv rise=1 td=229n to=250n
let least11b1 = (least11b0 + s11b1 - abs(least11b0 - s11b1))/2
meas tran t11b2 when v(dout2)=$highvv rise=1 td=229n
let latest11b2 = (latest11b1 + (t11b2 - clk11) + abs(latest11b1 - (t11b2 - clk11)))/2
meas tran s11b2 find split2 when v(xdut.sae)=$halfv rise=1 td=229n to=250n
let least11b2 = (least11b1 + s11b2 - abs(least11b1 - s11b2))/2
meas tran t11b3 when v(dout3)=$lowvv fall=1 td=229n
let latest11b3 = (latest11b2 + (t11b3 - clk11) + abs(latest11b2 - (t11b3 - clk11)))/2
meas tran s11b3 find split3 when v(xdut.sae)=$halfv rise=1 td=229n to=250n
let least11b3 = (least11b2 + s11b3 - abs(least11b2 - s11b3))/2
meas tran t11b4 when v(dout4)=$highvv rise=1 td=229n
let latest11b4 = (latest11b3 + (t11b4 - clk11) + abs(latest11b3 - (t11b4 - clk11)))/2
meas tran s11b4 find split4 when v(xdut.sae)=$halfv rise=1 td=229n to=250n
let least11b4 = (least11b3 + s11b4 - abs(least11b3 - s11b4))/2
meas tran t11b5 when v(dout5)=$lowvv fall=1 td=229n
let latest11b5 = (latest11b4 + (t11b5 - clk11) + abs(latest11b4 - (t11b5 - clk11)))/2
meas tran s11b5 find split5 when v(xdut.sae)=$halfv rise=1 td=229n to=250n
let least11b5 = (least11b4 + s11b5 - abs(least11b4 - s11b5))/2
meas tran t11b6 when v(dout6)=$highvv rise=1 td=229n
let latest11b6 = (latest11b5 + (t11b6 - clk11) + abs(latest11b5 - (t11b6 - clk11)))/2
meas tran s11b6 find split6 when v(xdut.sae)=$halfv rise=1 td=229n to=250n
let least11b6 = (least11b5 + s11b6 - abs(least11b5 - s11b6))/2
meas tran t11b7 when v(dout7)=$lowvv fall=1 td=229n
let latest11b7 = (latest11b6 + (t11b7 - clk11) + abs(latest11b6 - (t11b7 - clk11)))/2
meas tran s11b7 find split7 when v(xdut.sae)=$halfv rise=1 td=229n to=250n
let least11b7 = (least11b6 + s11b7 - abs(least11b6 - s11b7))/2
meas tran t11b8 when v(dout8)=$highvv rise=1 td=229n
let latest11b8 = (latest11b7 + (t11b8 - clk11) + abs(latest11b7 - (t11b8 - clk11)))/2
meas tran s11b8 find split8 when v(xdut.sae)=$halfv rise=1 td=229n to=250n
let least11b8 = (least11b7 + s11b8 - abs(least11b7 - s11b8))/2
meas tran t11b9 when v(dout9)=$lowvv fall=1 td=229n
let latest11b9 = (latest11b8 + (t11b9 - clk11) + abs(latest11b8 - (t11b9 - clk11)))/2
meas tran s11b9 find split9 when v(xdut.sae)=$halfv rise=1 td=229n to=250n
let least11b9 = (least11b8 + s11b9 - abs(least11b8 - s11b9))/2
meas tran t11b10 when v(dout10)=$highvv rise=1 td=229n
let latest11b10 = (latest11b9 + (t11b10 - clk11) + abs(latest11b9 - (t11b10 - clk11)))/2
meas tran s11b10 find split10 when v(xdut.sae)=$halfv rise=1 td=229n to=250n
let least11b10 = (least11b9 + s11b10 - abs(least11b9 - s11b10))/2
meas tran t11b11 when v(dout11)=$lowvv fall=1 td=229n
let latest11b11 = (latest11b10 + (t11b11 - clk11) + abs(latest11b10 - (t11b11 - clk11)))/2
meas tran s11b11 find split11 when v(xdut.sae)=$halfv rise=1 td=229n to=250n
let least11b11 = (least11b10 + s11b11 - abs(least11b10 - s11b11))/2
meas tran t11b12 when v(dout12)=$highvv rise=1 td=229n
let latest11b12 = (latest11b11 + (t11b12 - clk11) + abs(latest11b11 - (t11b12 - clk11)))/2
meas tran s11b12 find split12 when v(xdut.sae)=$halfv rise=1 td=229n to=250n
let least11b12 = (least11b11 + s11b12 - abs(least11b11 - s11b12))/2
meas tran t11b13 when v(dout13)=$lowvv fall=1 td=229n
let latest11b13 = (latest11b12 + (t11b13 - clk11) + abs(latest11b12 - (t11b13 - clk11)))/2
meas tran s11b13 find split13 when v(xdut.sae)=$halfv rise=1 td=229n to=250n
let least11b13 = (least11b12 + s11b13 - abs(least11b12 - s11b13))/2
meas tran t11b14 when v(dout14)=$highvv rise=1 td=229n
let latest11b14 = (latest11b13 + (t11b14 - clk11) + abs(latest11b13 - (t11b14 - clk11)))/2
meas tran s11b14 find split14 when v(xdut.sae)=$halfv rise=1 td=229n to=250n
let least11b14 = (least11b13 + s11b14 - abs(least11b13 - s11b14))/2
meas tran t11b15 when v(dout15)=$lowvv fall=1 td=229n
let latest11b15 = (latest11b14 + (t11b15 - clk11) + abs(latest11b14 - (t11b15 - clk11)))/2
meas tran s11b15 find split15 when v(xdut.sae)=$halfv rise=1 td=229n to=250n
let least11b15 = (least11b14 + s11b15 - abs(least11b14 - s11b15))/2
let access_ns = latest11b15*1e9
let bitline_split_mv = least11b15*1e3
print access_ns bitline_split_mv
.endc
.end
