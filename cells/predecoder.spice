* 2-to-4 predecoders, the low one gated by wl_en, and the wordline drivers' shared header
.subckt predecoder al0 al1 al2 al3 wl_en cut pl0_n pl1_n pl2_n pl3_n ph0_n ph1_n ph2_n ph3_n vwl vddp vdd vss
* address complements
xinv_al0_n al0_n al0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two predecoder inputs
xinv_al0_p al0_n al0 vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xinv_al1_n al1_n al1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two predecoder inputs
xinv_al1_p al1_n al1 vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xinv_al2_n al2_n al2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two predecoder inputs
xinv_al2_p al2_n al2 vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xinv_al3_n al3_n al3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two predecoder inputs
xinv_al3_p al3_n al3 vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* low predecoder, gated by wl_en
xpl0_ne pl0_n wl_en pl0_m1 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ wl_en arrives last, so it sits at the output
xpl0_n1 pl0_m1 al1_n pl0_m2 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ three in series, fall drives four rows and wire
xpl0_n0 pl0_m2 al0_n vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ three in series, fall drives four rows and wire
xpl0_pe pl0_n wl_en vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise only restores the line
xpl0_p1 pl0_n al1_n vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise only restores the line
xpl0_p0 pl0_n al0_n vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise only restores the line
xpl1_ne pl1_n wl_en pl1_m1 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ wl_en arrives last, so it sits at the output
xpl1_n1 pl1_m1 al1_n pl1_m2 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ three in series, fall drives four rows and wire
xpl1_n0 pl1_m2 al0 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ three in series, fall drives four rows and wire
xpl1_pe pl1_n wl_en vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise only restores the line
xpl1_p1 pl1_n al1_n vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise only restores the line
xpl1_p0 pl1_n al0 vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise only restores the line
xpl2_ne pl2_n wl_en pl2_m1 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ wl_en arrives last, so it sits at the output
xpl2_n1 pl2_m1 al1 pl2_m2 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ three in series, fall drives four rows and wire
xpl2_n0 pl2_m2 al0_n vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ three in series, fall drives four rows and wire
xpl2_pe pl2_n wl_en vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise only restores the line
xpl2_p1 pl2_n al1 vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise only restores the line
xpl2_p0 pl2_n al0_n vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise only restores the line
xpl3_ne pl3_n wl_en pl3_m1 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ wl_en arrives last, so it sits at the output
xpl3_n1 pl3_m1 al1 pl3_m2 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ three in series, fall drives four rows and wire
xpl3_n0 pl3_m2 al0 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ three in series, fall drives four rows and wire
xpl3_pe pl3_n wl_en vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise only restores the line
xpl3_p1 pl3_n al1 vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise only restores the line
xpl3_p0 pl3_n al0 vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise only restores the line

* high predecoder
xph0_n3 ph0_n al3_n ph0_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles before wl_en, not on the critical path
xph0_n2 ph0_m al2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles before wl_en, not on the critical path
xph0_p3 ph0_n al3_n vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a deselected line of about 23 fF of drawn wire before wl_en rises
xph0_p2 ph0_n al2_n vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a deselected line of about 23 fF of drawn wire before wl_en rises
xph1_n3 ph1_n al3_n ph1_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles before wl_en, not on the critical path
xph1_n2 ph1_m al2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles before wl_en, not on the critical path
xph1_p3 ph1_n al3_n vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a deselected line of about 23 fF of drawn wire before wl_en rises
xph1_p2 ph1_n al2 vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a deselected line of about 23 fF of drawn wire before wl_en rises
xph2_n3 ph2_n al3 ph2_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles before wl_en, not on the critical path
xph2_n2 ph2_m al2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles before wl_en, not on the critical path
xph2_p3 ph2_n al3 vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a deselected line of about 23 fF of drawn wire before wl_en rises
xph2_p2 ph2_n al2_n vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a deselected line of about 23 fF of drawn wire before wl_en rises
xph3_n3 ph3_n al3 ph3_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles before wl_en, not on the critical path
xph3_n2 ph3_m al2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles before wl_en, not on the critical path
xph3_p3 ph3_n al3 vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a deselected line of about 23 fF of drawn wire before wl_en rises
xph3_p2 ph3_n al2 vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a deselected line of about 23 fF of drawn wire before wl_en rises

* wordline drivers' header, off while cut is high
xhdr vwl cut vddp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ in series with one row's 3 um driver, costs a quarter of its drive
.ends predecoder
