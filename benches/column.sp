* column read under mismatch: both data values, split at sae from the replica, sense-amplifier offset
.include cells/column.spice

* supplies
vsup vdd 0 {vdd}
vper vddp 0 {vdd}

* Row 1 is written with a 1 and row 2 with a 0 through the column's own
* driver, and both are read with the decoder's wordlines and sae from the
* replica and the sense-enable driver. From 26.6 ns the bitlines are forced
* for the offset search, and the replica alone fires sae once a step. The
* amplifier's long reset devices need several ns of sae low between
* decisions at sf_cold, so the reads and the steps are 10 ns apart. The
* decoder and the replica take wl_en, and the column and the replica take
* pre_n, from sources that are equal until the ladder starts. q is read
* while wl_en is still high, about 2 ns after it rose.
vpre pre_src 0 pwl(0 0 2n 0 2.1n {vdd} 4.8n {vdd} 4.9n 0 5.8n 0 5.9n {vdd} 8.6n {vdd} 8.7n 0
+ 9.8n 0 9.9n {vdd} 12.6n {vdd} 12.7n 0 19.8n 0 19.9n {vdd} 22.6n {vdd} 22.7n 0 26.6n 0 26.7n {vdd})
rpre pre_src pre_n 50
vpre_replica pre_replica_src 0 pwl(0 0 9.8n 0 9.9n {vdd} 12.6n {vdd} 12.7n 0 19.8n 0 19.9n {vdd}
+ 22.6n {vdd} 22.7n 0 30n 0 30.1n {vdd} 32.5n {vdd} 32.6n 0 40n 0 40.1n {vdd} 42.5n {vdd} 42.6n 0
+ 50n 0 50.1n {vdd} 52.5n {vdd} 52.6n 0 60n 0 60.1n {vdd} 62.5n {vdd} 62.6n 0)
rpre_replica pre_replica_src pre_replica 50
vwe we_src 0 pwl(0 0 2.1n 0 2.2n {vdd} 4.6n {vdd} 4.7n 0 5.9n 0 6n {vdd} 8.4n {vdd} 8.5n 0)
rwe we_src we_en 50
vd d_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rd d_src d 50
vread read_src 0 pwl(0 0 9.5n 0 9.6n {vdd})
rread read_src we_sn 50

* word address: row 1, then row 2, then row 1 and row 2 again
va0 a0_src 0 pwl(0 {vdd} 5.3n {vdd} 5.4n 0 9.4n 0 9.5n {vdd} 15n {vdd} 15.1n 0)
ra0 a0_src al0 50
va1 a1_src 0 pwl(0 0 5.3n 0 5.4n {vdd} 9.4n {vdd} 9.5n 0 15n 0 15.1n {vdd})
ra1 a1_src al1 50
vwl_en wl_en_src 0 pwl(0 0 2.3n 0 2.4n {vdd} 3.9n {vdd} 4n 0 6.1n 0 6.2n {vdd} 7.7n {vdd} 7.8n 0
+ 10n 0 10.1n {vdd} 12.3n {vdd} 12.4n 0 20n 0 20.1n {vdd} 22.3n {vdd} 22.4n 0)
rwl_en wl_en_src wl_en 50
vwl_en_replica wl_en_replica_src 0 pwl(0 0 10n 0 10.1n {vdd} 12.3n {vdd} 12.4n 0 20n 0 20.1n {vdd}
+ 22.3n {vdd} 22.4n 0 30.2n 0 30.3n {vdd} 32.3n {vdd} 32.4n 0 40.2n 0 40.3n {vdd} 42.3n {vdd} 42.4n
+ 0 50.2n 0 50.3n {vdd} 52.3n {vdd} 52.4n 0 60.2n 0 60.3n {vdd} 62.3n {vdd} 62.4n 0)
rwl_en_replica wl_en_replica_src wl_en_replica 50

* read path: predecoder, the two rows' drivers, replica and sense enable
xpredecoder al0 al1 0 0 wl_en cut pl0_n pl1_n pl2_n pl3_n ph0_n ph1_n ph2_n ph3_n vwl vddp vdd 0 predecoder
xrow1 ph0_n pl1_n cut vwl 0 wl1 vddp vdd 0 decoder_row
xrow2 ph0_n pl2_n cut vwl 0 wl2 vddp vdd 0 decoder_row
xreplica wl_en_replica pre_replica 0 rtrip rwl vdd vddp 0 replica
xsense_enable rtrip we_sn sae_a sae cut vddp vdd 0 sense_enable

* column under test
xcol 0 wl1 wl2 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vdd we_en d sae q vdd vddp 0 column

* the other 15 columns on rows 1 and 2 and on sae, as load only: each cell's
* access devices (one onto a node held low, one onto vdd) and its wordline
* wiring, 1.6 fF in the bitcell's extraction, and each sense amplifier's sae
* gates (the tail and the four reset devices). Their mismatch does not matter,
* so each is one device of 15 in parallel.
xload_a1 vdd wl1 held1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xload_b1 vdd wl1 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xhold1 held1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.45 l=0.28 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=15
cwire1 wl1 0 24f
xload_a2 vdd wl2 held2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xload_b2 vdd wl2 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xhold2 held2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.45 l=0.28 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=15
cwire2 wl2 0 24f
xtail 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02 m=15
xrst_outl vddp sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.94 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 m=15
xrst_outr vddp sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.94 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 m=15
xrst_xl vddp sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.94 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 m=15
xrst_xr vddp sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.94 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 m=15

* bitline forcing for the offset search: from 26.7 ns, bl - blb is held at
* the control block's value around vdd - 50 mV, one decision every 10 ns
ven force 0 pwl(0 0 26.6n 0 26.7n 1)
vdiff diff 0 dc 0
bfbl fbl 0 v = {vdd} - 0.05 + v(diff)/2
bfblb fblb 0 v = {vdd} - 0.05 - v(diff)/2
bfbl_i bl_force 0 i = v(force) * (v(bl_force) - v(fbl)) * 0.01
bfblb_i blb_force 0 i = v(force) * (v(blb_force) - v(fblb)) * 0.01
vmbl xcol.bl bl_force 0
vmblb xcol.blb blb_force 0

.option klu bypass=1

.control
set num_threads=1
save q sae vdd xcol.bl xcol.blb

* The offset is found by bisection over -64 to 64 mV, four decisions: the
* run stops before each step, reads the last decision and sets the next
* difference. A decision with q high takes bl as the higher input.
let low = -0.064
let high = 0.064
let step = 0
stop when time > 29.9n
tran 50p 70n
let supply = v(vdd)[0]
let half = supply/2
set halfv = $&half
while step < 4
  if step gt 0
    let at = 30e-9 + (step - 1)*10e-9 + 2.2e-9
    set atv = $&at
    meas tran decided find v(q) at=$atv
    if decided gt half
      let high = (low + high)/2
    else
      let low = (low + high)/2
    end
  end
  let middle = (low + high)/2
  set middlev = $&middle
  alter vdiff dc = $middlev
  delete all
  if step lt 3
    let next = 39.9e-9 + step*10e-9
    set nextv = $&next
    stop when time > $nextv
  end
  resume
  let step = step + 1
end
meas tran decided find v(q) at=62.2n
if decided gt half
  let high = (low + high)/2
else
  let low = (low + high)/2
end

* reads
let one = v(xcol.bl) - v(xcol.blb)
let zero = v(xcol.blb) - v(xcol.bl)
meas tran q1 find v(q) at=12.2n
meas tran q0 find v(q) at=22.2n
meas tran split1 find one when v(sae)=$halfv rise=1 td=9.9n to=12.6n
meas tran split0 find zero when v(sae)=$halfv rise=1 td=19.9n to=22.6n
let bit_errors = 2 - (q1 gt half) - (q0 lt half)
let split_mv = 1e3*(split1 + split0 - abs(split1 - split0))/2
print bit_errors split_mv

* a search that never left an end of the window leaves the offset undefined
if high gt -0.0559 & low lt 0.0559
  let offset_mv = 1e3*(low + high)/2
  let margin1 = 1e3*split1 - offset_mv
  let margin0 = 1e3*split0 + offset_mv
  let margin_mv = (margin1 + margin0 - abs(margin1 - margin0))/2
  print offset_mv margin_mv
else
  echo "Error: the offset lies outside the search window"
end
.endc
.end
