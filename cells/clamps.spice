* Wordline and write-enable clamps for power-down

.subckt clamps wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl we_en clamp vss
* Every clamp is a minimum nfet. Under 4 kohm on, it needs 25 uA of driver leakage to reach 0.1 V,
* and off it delays a 25 fF wordline by about 1 ps.
xwl0 wl0 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xwl1 wl1 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xwl2 wl2 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xwl3 wl3 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xwl4 wl4 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xwl5 wl5 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xwl6 wl6 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xwl7 wl7 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xwl8 wl8 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xwl9 wl9 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xwl10 wl10 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xwl11 wl11 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xwl12 wl12 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xwl13 wl13 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xwl14 wl14 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xwl15 wl15 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xrwl rwl clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
xwe_en we_en clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA, adds 1 ps to a wordline
.ends clamps
