* write driver: cross-coupled pair on the bitlines, stacked pull-downs
.subckt write_driver bl blb we_en d vddp vdd vss
* data complement
xinv_n d_n d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinv_p d_n d vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for mobility

* pull-downs, enable on the bitline side
xen_bl bl we_en mid_bl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls 25 fF to ground within 0.5 ns in series with the data device
xdat_bl mid_bl d_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the enable device
xen_blb blb we_en mid_blb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls 25 fF to ground within 0.5 ns in series with the data device
xdat_blb mid_blb d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the enable device

* cross-coupled pair on vddp, wells on vdd
xcc_bl bl blb vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: off with the full supply across in power-down
xcc_blb blb bl vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: off with the full supply across in power-down
.ends write_driver
