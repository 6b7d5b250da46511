* bitline precharge and equalize, sourced from the always-on supply
.subckt precharge bl blb pre_n vdd
xpre_bl bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores a written bitline within 1 ns
xpre_blb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores a written bitline within 1 ns
xeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equalize only, half the precharge width
.ends precharge
