* bitline hold for power-down
.subckt bitline_hold bl blb hold_n vdd
xhold_bl bl hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only outruns junction leakage
xhold_blb blb hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, only outruns junction leakage
.ends bitline_hold
