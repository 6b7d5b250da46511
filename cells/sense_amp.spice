* StrongARM latch sense amplifier with SR output latch, q = data on bl
.subckt sense_amp bl blb sae q vddp vdd vss
* tail and input pair
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 $ 1.06/0.15, decision time at the slow corners
xin_l x_l bl tail vss sky130_fd_pr__nfet_01v8 w=4.75 l=0.33 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 $ 4.75/0.33, input pair offset
xin_r x_r blb tail vss sky130_fd_pr__nfet_01v8 w=4.75 l=0.33 ad=1.3775 as=1.3775 pd=10.08 ps=10.08 $ 4.75/0.33, input pair offset

* cross-coupled latch
xln_l out_l out_r x_l vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.23 ad=0.4002 as=0.4002 pd=3.34 ps=3.34 $ 1.38/0.23, latch NMOS offset and regeneration
xln_r out_r out_l x_r vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.23 ad=0.4002 as=0.4002 pd=3.34 ps=3.34 $ 1.38/0.23, latch NMOS offset and regeneration
xlp_l out_l out_r vddp vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.23 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ 0.44/0.23, latch PMOS offset
xlp_r out_r out_l vddp vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.23 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ 0.44/0.23, latch PMOS offset

* reset while sae is low
xrst_outl out_l sae vddp vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.89 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 1.3/0.89, its mismatch adds to the latch PMOS while sae rises
xrst_outr out_r sae vddp vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.89 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 1.3/0.89, its mismatch adds to the latch PMOS while sae rises
xrst_xl x_l sae vddp vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.89 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 1.3/0.89, clears the internal node, mismatch shifts the offset
xrst_xr x_r sae vddp vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.89 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 1.3/0.89, clears the internal node, mismatch shifts the offset

* SR latch, NAND pair; out_l falls when bl is the higher input
xsa_n1 q out_l sr_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xsa_n2 sr_a q_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xsa_p1 q out_l vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set path must be fast
xsa_p2 q q_n vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holding only
xsb_n1 q_n out_r sr_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xsb_n2 sr_b q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xsb_p1 q_n out_r vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set path must be fast
xsb_p2 q_n q vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holding only
.ends sense_amp
