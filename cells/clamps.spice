* Write-enable clamp for power-down; each wordline's clamp sits in its decoder row

.subckt clamps we_en clamp vss
xwe_en we_en clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds 0.1 V against 25 uA
.ends clamps
