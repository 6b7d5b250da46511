* device figures: threshold, off-current per micron, FO4 of a minimum inverter

* threshold by constant current (100 nA x W/L) at |vds| = 50 mV, W/L = 1/0.15
vdn dn 0 50m
vgn gn 0 0
xmn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdp dp 0 {-0.05}
vgp gp 0 0
xmp dp gp 0 vbp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbp vbp 0 0

* off-current, W = 1 um, full supply across, gate at source
vsup sup 0 {vdd}
xn15 sup 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn50 sup 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn100 sup 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vip15 ip15 0 0
vip50 ip50 0 0
vip100 ip100 0 0
xp15 ip15 sup sup sup sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp50 ip50 sup sup sup sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp100 ip100 sup sup sup sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vin15 sup in15 0
vin50 sup in50 0
vin100 sup in100 0
xn15b in15 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn50b in50 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn100b in100 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FO4 chain of minimum inverters, nfet 0.42/0.15, pfet 0.84/0.15
.subckt inv_min a y vdd
xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
vclk clk0 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
rclk clk0 c0 1k
x1 c0 c1 sup inv_min
x1l1 c0 c1l sup inv_min
x1l2 c0 c1l sup inv_min
x1l3 c0 c1l sup inv_min
x2 c1 c2 sup inv_min
x2l1 c1 c2l1 sup inv_min
x2l2 c1 c2l2 sup inv_min
x2l3 c1 c2l3 sup inv_min
x3 c2 c3 sup inv_min
x3l1 c2 c3l1 sup inv_min
x3l2 c2 c3l2 sup inv_min
x3l3 c2 c3l3 sup inv_min
x4 c3 c4 sup inv_min
x4l1 c3 c4l1 sup inv_min
x4l2 c3 c4l2 sup inv_min
x4l3 c3 c4l3 sup inv_min

.control
set num_threads=1
dc vgn 0 1.2 1m
meas dc vth_n_v when i(vdn)=-0.667u
print vth_n_v
dc vgp 0 -1.2 -1m
meas dc vth_p_neg when i(vdp)=0.667u
let vth_p_v = -vth_p_neg
print vth_p_v
op
let ioff_n_l015_na_per_um = abs(i(vin15))*1e9
let ioff_n_l050_na_per_um = abs(i(vin50))*1e9
let ioff_n_l100_na_per_um = abs(i(vin100))*1e9
let ioff_p_l015_na_per_um = abs(i(vip15))*1e9
let ioff_p_l050_na_per_um = abs(i(vip50))*1e9
let ioff_p_l100_na_per_um = abs(i(vip100))*1e9
print ioff_n_l015_na_per_um ioff_n_l050_na_per_um ioff_n_l100_na_per_um
print ioff_p_l015_na_per_um ioff_p_l050_na_per_um ioff_p_l100_na_per_um
let half = v(sup)/2
set halfv = $&half
tran 2p 9n
meas tran tf trig v(c2) val=$halfv rise=2 targ v(c3) val=$halfv fall=2
meas tran tr trig v(c2) val=$halfv fall=2 targ v(c3) val=$halfv rise=2
let fo4_ps = (tf + tr)/2*1e12
print fo4_ps
.endc
.end
