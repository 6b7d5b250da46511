* decoder row: NOR of its two predecode lines, a two-inverter wordline driver and the wordline's clamp
.subckt decoder_row ph_n pl_n cut vwl clamp wl vddp vdd vss
* select
xph row_m ph_n vddp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, rise selects the row
xpl row pl_n row_m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ late input next to the output
xnh row ph_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fall is not timed
xnl row pl_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fall is not timed

* wordline driver
xa_n row_b row vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fall raises the wordline
xa_p row_b row vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise only deselects
xd_n wl row_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends a write, and a read where cut does not
xd_p wl row_b vwl vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ effort 4 into 32 access gates and wire

* read cut
* On a read, cut rises with sae and drops the wordline here, while the shared
* header has already taken vwl away from the driver's PMOS.
xcut wl cut vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the driver's NMOS: sinks vwl's charge as well as the wordline

* power-down clamp, on the always-on clamp signal
xclamp wl clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to the wordline
.ends decoder_row
