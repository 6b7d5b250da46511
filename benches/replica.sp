* replica column read: wordline from wl_en, replica bitline discharge and trip

* supplies
vsup vdd 0 {vdd}
vper vddp 0 {vdd}
vgnd vss 0 0

* Precharge is released before wl_en rises and taken again once the
* wordline has fallen, as control does on a read.
vpre pre_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 3.4n {vdd} 3.5n 0)
rpre pre_src pre_n 50
vwl_en wl_en_src 0 pwl(0 0 1n 0 1.1n {vdd} 2.6n {vdd} 2.7n 0)
rwl_en wl_en_src wl_en 50

xdut wl_en pre_n vss rtrip rwl vdd vddp vss replica

* next stage on rtrip: sense-enable NAND with the read flag high, access latch reset
xsae_nt sae_a rtrip sae_m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsae_nr sae_m vddp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsae_pt sae_a rtrip vddp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsae_pr sae_a vddp vddp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrst_n1 rst_n rtrip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst_p2 rst_n rtrip vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
set num_threads=1
save vdd wl_en rwl rtrip
tran 5p 4n
let half = v(vdd)[0]/2
set halfv = $&half

* figures only from crossings that were found
let t_en = -1
let t_rwl = -1
let t_trip = -1
meas tran t_en when v(wl_en)=$halfv rise=1
meas tran t_rwl when v(rwl)=$halfv rise=1
meas tran t_trip when v(rtrip)=$halfv rise=1
if t_en > 0 and t_rwl > t_en and t_trip > t_rwl
  let wordline_ns = 1e9*(t_rwl - t_en)
  let trip_ns = 1e9*(t_trip - t_rwl)
  print wordline_ns trip_ns
else
  echo "Error: wl_en, rwl or rtrip did not rise"
end
.endc
.end
