* StrongARM latch sense amplifier with buffered SR output latch, q = data on bl
.subckt sense_amp bl blb sae q vddp vdd vss
* tail and input pair
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02 $ 1.22/0.15, decision time at the slow corners
xin_l x_l bl tail vss sky130_fd_pr__nfet_01v8 w=1.96 l=0.52 ad=0.5684 as=0.5684 pd=4.5 ps=4.5 $ 1.96/0.52, input pair offset
xin_r x_r blb tail vss sky130_fd_pr__nfet_01v8 w=1.96 l=0.52 ad=0.5684 as=0.5684 pd=4.5 ps=4.5 $ 1.96/0.52, input pair offset

* cross-coupled latch
xln_l out_l out_r x_l vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.19 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 1.7/0.19, latch NMOS offset and regeneration
xln_r out_r out_l x_r vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.19 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 1.7/0.19, latch NMOS offset and regeneration
xlp_l out_l out_r vddp vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.19 ad=0.5046 as=0.5046 pd=4.06 ps=4.06 $ 1.74/0.19, latch PMOS offset
xlp_r out_r out_l vddp vdd sky130_fd_pr__pfet_01v8 w=1.74 l=0.19 ad=0.5046 as=0.5046 pd=4.06 ps=4.06 $ 1.74/0.19, latch PMOS offset

* reset while sae is low
xrst_outl out_l sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.94 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ 0.44/0.94, its mismatch adds to the latch PMOS while sae rises
xrst_outr out_r sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.94 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ 0.44/0.94, its mismatch adds to the latch PMOS while sae rises
xrst_xl x_l sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.94 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ 0.44/0.94, clears the internal node, mismatch shifts the offset
xrst_xr x_r sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.94 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ 0.44/0.94, clears the internal node, mismatch shifts the offset

* equal buffers, so the SR latch's state loads out_l and out_r alike
xbuf_ln set out_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the latch
xbuf_lp set out_l vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xbuf_rn rst out_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the latch
xbuf_rp rst out_r vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* SR latch, NOR pair; set rises when bl is the higher input
xsa_ns q_n set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set path must be fast
xsa_nq q_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holding only
xsa_pq sa_m q vddp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xsa_ps q_n set sa_m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series
xsb_nr q rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset path must be fast
xsb_nq q q_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holding only
xsb_pq sb_m q_n vddp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, q rise drives the output latch
xsb_pr q rst sb_m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, q rise drives the output latch
.ends sense_amp
