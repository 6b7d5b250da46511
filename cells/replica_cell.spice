* replica cell: a bitcell whose node on rbl is held at 0 (on high) or at 1 (on low)
.subckt replica_cell rbl rwl on vdd vss
xpg rbl rwl rq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xpd rq on vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.28 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down
xpu rq on vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=0.72 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-up
xpgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side, gate load only
.ends replica_cell
