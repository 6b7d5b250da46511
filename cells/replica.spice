* replica row and column, which time sense enable and the wordline pulse
.subckt replica wl_en pre_n rtrip rwl vdd vddp vss

* wordline driver, copy of a decoder row
xrp_ne rp_n wl_en rp_m1 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as the low predecoder
xrp_n1 rp_m1 vddp rp_m2 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as the low predecoder, tied on
xrp_n0 rp_m2 vddp vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as the low predecoder, tied on
xrp_pe rp_n wl_en vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the low predecoder
xrp_p1 rp_n vddp vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the low predecoder, tied off
xrp_p0 rp_n vddp vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the low predecoder, tied off
cw_rp rp_n vss 5f
* the three other rows on this predecode line
xrpl1_ph rpl1_m vddp vddp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ row input load, held off
xrpl1_pl rpl1 rp_n rpl1_m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ row input load, held off
xrpl1_nl rpl1 rp_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ row input load
xrpl2_ph rpl2_m vddp vddp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ row input load, held off
xrpl2_pl rpl2 rp_n rpl2_m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ row input load, held off
xrpl2_nl rpl2 rp_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ row input load
xrpl3_ph rpl3_m vddp vddp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ row input load, held off
xrpl3_pl rpl3 rp_n rpl3_m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ row input load, held off
xrpl3_nl rpl3 rp_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ row input load

xrr_ph rr_m vss vddp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as a row, tied on
xrr_pl rr rp_n rr_m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as a row
xrr_nh rr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a row, tied off
xrr_nl rr rp_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a row
xrr_a_n rr_b rr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as a row
xrr_a_p rr_b rr vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as a row
xrr_d_n rwl rr_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as a row
xrr_d_p rwl rr_b vddp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as a row
cw_rwl rwl vss 4.5f

* replica cells, node on rbl held at 0; 16 on rwl
xrc0_pg rbl rwl rq0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xrc0_pd rq0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.21 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down, held on
xrc0_pu rq0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.38 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ bitcell pull-up, held off
xrc0_pgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side
xrc1_pg rbl rwl rq1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xrc1_pd rq1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.21 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down, held on
xrc1_pu rq1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.38 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ bitcell pull-up, held off
xrc1_pgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side
xrc2_pg rbl rwl rq2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xrc2_pd rq2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.21 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down, held on
xrc2_pu rq2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.38 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ bitcell pull-up, held off
xrc2_pgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side
xrc3_pg rbl rwl rq3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xrc3_pd rq3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.21 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down, held on
xrc3_pu rq3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.38 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ bitcell pull-up, held off
xrc3_pgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side
xrc4_pg rbl rwl rq4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xrc4_pd rq4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.21 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down, held on
xrc4_pu rq4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.38 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ bitcell pull-up, held off
xrc4_pgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side
xrc5_pg rbl rwl rq5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xrc5_pd rq5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.21 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down, held on
xrc5_pu rq5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.38 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ bitcell pull-up, held off
xrc5_pgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side
xrc6_pg rbl rwl rq6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xrc6_pd rq6 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.21 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down, held on
xrc6_pu rq6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.38 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ bitcell pull-up, held off
xrc6_pgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side
xrc7_pg rbl rwl rq7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xrc7_pd rq7 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.21 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down, held on
xrc7_pu rq7 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.38 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ bitcell pull-up, held off
xrc7_pgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side
xrc8_pg rbl rwl rq8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xrc8_pd rq8 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.21 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down, held on
xrc8_pu rq8 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.38 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ bitcell pull-up, held off
xrc8_pgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side
xrc9_pg rbl rwl rq9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xrc9_pd rq9 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.21 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down, held on
xrc9_pu rq9 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.38 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ bitcell pull-up, held off
xrc9_pgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side
xrc10_pg rbl rwl rq10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xrc10_pd rq10 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.21 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down, held on
xrc10_pu rq10 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.38 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ bitcell pull-up, held off
xrc10_pgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side
xrc11_pg rbl rwl rq11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xrc11_pd rq11 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.21 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down, held on
xrc11_pu rq11 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.38 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ bitcell pull-up, held off
xrc11_pgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side
xrc12_pg rbl rwl rq12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xrc12_pd rq12 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.21 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down, held on
xrc12_pu rq12 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.38 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ bitcell pull-up, held off
xrc12_pgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side
xrc13_pg rbl rwl rq13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xrc13_pd rq13 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.21 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down, held on
xrc13_pu rq13 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.38 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ bitcell pull-up, held off
xrc13_pgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side
xrc14_pg rbl rwl rq14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xrc14_pd rq14 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.21 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down, held on
xrc14_pu rq14 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.38 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ bitcell pull-up, held off
xrc14_pgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side
xrc15_pg rbl rwl rq15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access
xrc15_pd rq15 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.21 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ bitcell pull-down, held on
xrc15_pu rq15 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.47 l=0.38 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ bitcell pull-up, held off
xrc15_pgb vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell access, far side

* rwl gate load of the 32 access devices a wordline carries

* replica bitline
xrpre rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the bitline precharge
cw_rbl rbl vss 7.7f

* trip inverter
xtrip_n rtrip rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, raises the trip point
xtrip_p rtrip rbl vddp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ strong, trips early on a falling rbl
.ends replica
