* replica row and column, which time sense enable and the wordline pulse
.subckt replica wl_en pre_n clamp rtrip rwl vdd vddp vss

* wordline driver, copy of a decoder row
xrp_ne rp_n wl_en rp_m1 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as the low predecoder
xrp_n1 rp_m1 vddp rp_m2 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as the low predecoder, tied on
xrp_n0 rp_m2 vddp vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as the low predecoder, tied on
xrp_pe rp_n wl_en vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the low predecoder
xrp_p1 rp_n vddp vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the low predecoder, tied off
xrp_p0 rp_n vddp vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the low predecoder, tied off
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

* a decoder row on the replica predecode line, always selected and never cut, so
* that rwl still times precharge's return after the sense amplifiers resolve
xrow vss rp_n vss vddp clamp rwl vddp vdd vss decoder_row

* replica cells on rwl, loaded like a main wordline; the first k (all 16 here)
* hold 0 on rbl and pull it down, any others hold 1 (on tied low)
xrc0 rbl rwl vdd vdd vss replica_cell
xrc1 rbl rwl vdd vdd vss replica_cell
xrc2 rbl rwl vdd vdd vss replica_cell
xrc3 rbl rwl vdd vdd vss replica_cell
xrc4 rbl rwl vdd vdd vss replica_cell
xrc5 rbl rwl vdd vdd vss replica_cell
xrc6 rbl rwl vdd vdd vss replica_cell
xrc7 rbl rwl vdd vdd vss replica_cell
xrc8 rbl rwl vdd vdd vss replica_cell
xrc9 rbl rwl vdd vdd vss replica_cell
xrc10 rbl rwl vdd vdd vss replica_cell
xrc11 rbl rwl vdd vdd vss replica_cell
xrc12 rbl rwl vdd vdd vss replica_cell
xrc13 rbl rwl vdd vdd vss replica_cell
xrc14 rbl rwl vdd vdd vss replica_cell
xrc15 rbl rwl vdd vdd vss replica_cell

* replica bitline
xrpre rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the bitline precharge

* trip inverter
xtrip_n rtrip rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, raises the trip point
xtrip_p rtrip rbl vddp vdd sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ strong, trips early on a falling rbl; the widest two fingers the tile holds
.ends replica
