* Periphery supply headers, n-wells on the always-on supply

.subckt header hdr_small_n hdr_large_n vdd vddp
* Both sit at L=0.25, past the leakage knee (0.043 nA/um at ff_hot, against 1.16 nA/um at L=0.2).
xsmall vddp hdr_small_n vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ vddp within 2% in 12.5 ns at ss_cold, 13 mA in-rush at ff_hot
xlarge vddp hdr_large_n vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.25 ad=290 as=290 pd=2000.58 ps=2000.58 $ 66 mV droop under a 10 mA access pulse at ss_cold
.ends header
