* replica trip in place: wl_en through the decoder and the replica on the extracted core

* supplies
vsup vdd 0 {vdd}
vper vddp 0 {vdd}

* word 5 selected, precharge released at 1.9 ns and wl_en raised at 2 ns, through 50 ohm
va0 a0_src 0 {vdd}
ra0 a0_src al0 50
va2 a2_src 0 {vdd}
ra2 a2_src al2 50
vpre pre_src 0 pwl(0 0 1.9n 0 2n {vdd})
rpre pre_src pre_n 50
vwl_en wl_en_src 0 pwl(0 0 2n 0 2.1n {vdd})
rwl_en wl_en_src wl_en 50
vhold hold_src 0 {vdd}
rhold hold_src hold_n 50
vld_n ld_n_src 0 {vdd}
rld_n ld_n_src ld_n 50

xcore al0 0 al2 0 wl_en 0 0 pre_n hold_n 0 0 rtrip rwl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 ld_n 0 0
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vddp 0 core

* rtrip drives the sense-enable NAND and the access latch's reset
xload_nt load_m rtrip 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_pt load_m rtrip vddp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset_n reset_m rtrip 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_p reset_m rtrip vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* rwl drives the first inverter of control's busy delay
xbusy_n busy_m rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbusy_p busy_m rwl vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.option klu bypass=1

.control
set num_threads=1
save wl_en rtrip xcore.wl5 vdd
tran 10p 5n
let half = v(vdd)[0]/2
set halfv = $&half
meas tran enable when v(wl_en)=$halfv rise=1
meas tran word when v(xcore.wl5)=$halfv rise=1
meas tran trip when v(rtrip)=$halfv rise=1
let trip_ns = (trip - enable)*1e9
let wordline_ns = (word - enable)*1e9
print trip_ns wordline_ns
.endc
.end
