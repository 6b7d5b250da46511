* 6T bitcell, storage nodes q (on bl) and qb (on blb)
.subckt bitcell bl blb wl vdd vss
* pull-down
xpd_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.28 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ 0.45/0.28, holds q low against the access device, read SNM
xpd_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.28 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ 0.45/0.28, holds qb low against the access device, read SNM
* access
xpg_q bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.42, write trip and read current against read SNM
xpg_qb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/0.42, write trip and read current against read SNM
* pull-up
xpu_q q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=0.72 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ 0.45/0.72, long for hold leakage at ff_hot, weak for write trip
xpu_qb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=0.72 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ 0.45/0.72, long for hold leakage at ff_hot, weak for write trip
.ends bitcell
