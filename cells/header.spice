* Periphery supply headers, n-wells on the always-on supply

.subckt header hdr_small_n hdr_large_n vdd vddp
* Both sit at L=0.25, past the leakage knee (0.043 nA/um at ff_hot, against 1.16 nA/um at L=0.2).
xsmall vddp hdr_small_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ in-rush 1.8 mA at ff, 1.98 V, -40 C; vddp within 0.5% of vdd after one 20 ns step at ss_cold
xlarge vddp hdr_large_n vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.25 ad=290 as=290 pd=2000.58 ps=2000.58 $ 66 mV droop under a 10 mA access pulse at ss_cold
.ends header
