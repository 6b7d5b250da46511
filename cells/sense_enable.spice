* sense enable and read cut: sae and cut rise on the replica trip, on reads only
.subckt sense_enable rtrip we_sn sae_a sae cut vddp vdd vss
* trip gated by the read flag
xsae1_nt sae_a rtrip sae1_m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, effort 4 into the sae driver and wl_en
xsae1_nr sae1_m we_sn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, effort 4 into the sae driver and wl_en
xsae1_pt sae_a rtrip vddp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ effort 4
xsae1_pr sae_a we_sn vddp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ effort 4

* sae driver
* The sized amplifiers put about 0.23 pF on sae, so two stages drive it.
xsae2_n sae sae_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ effort 8 into 16 sense amplifiers, about 0.23 pF
xsae2_p sae sae_a vddp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ effort 8 into 16 sense amplifiers, about 0.23 pF

* read cut, beside the sae driver
* The decoder rows drop a read's wordline on cut, about one gate after sae, instead
* of waiting for wl_en to pass the predecoder, the row and its driver.
xcut_n cut sae_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ effort 7 into 16 row cut gates and the 12 um header
xcut_p cut sae_a vddp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ effort 7 into 16 row cut gates and the 12 um header
.ends sense_enable
