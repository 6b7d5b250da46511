* column read under mismatch: both data values, split at sae from the replica, sense-amplifier offset
.include cells/column.spice

* supplies
vsup vdd 0 {vdd}
vper vddp 0 {vdd}

* Row 1 is written with a 1 and row 2 with a 0 through the column's own
* driver, and both are read with the decoder's wordlines and sae from the
* replica and the sense-enable driver. From 26.6 ns the bitlines are forced
* for the offset ladder, and the replica alone fires sae once a step. The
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
+ 50n 0 50.1n {vdd} 52.5n {vdd} 52.6n 0 60n 0 60.1n {vdd} 62.5n {vdd} 62.6n 0 70n 0 70.1n {vdd}
+ 72.5n {vdd} 72.6n 0 80n 0 80.1n {vdd} 82.5n {vdd} 82.6n 0 90n 0 90.1n {vdd} 92.5n {vdd} 92.6n 0)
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
+ 0 50.2n 0 50.3n {vdd} 52.3n {vdd} 52.4n 0 60.2n 0 60.3n {vdd} 62.3n {vdd} 62.4n 0 70.2n 0 70.3n
+ {vdd} 72.3n {vdd} 72.4n 0 80.2n 0 80.3n {vdd} 82.3n {vdd} 82.4n 0 90.2n 0 90.3n {vdd} 92.3n {vdd}
+ 92.4n 0)
rwl_en_replica wl_en_replica_src wl_en_replica 50

* read path: predecoder, the two rows' drivers, replica and sense enable
xpredecoder al0 al1 0 0 wl_en cut pl0_n pl1_n pl2_n pl3_n ph0_n ph1_n ph2_n ph3_n vwl vddp vdd 0 predecoder
xrow1 ph0_n pl1_n cut vwl 0 wl1 vddp vdd 0 decoder_row
xrow2 ph0_n pl2_n cut vwl 0 wl2 vddp vdd 0 decoder_row
xreplica wl_en_replica pre_replica 0 rtrip rwl vdd vddp 0 replica
xsense_enable rtrip we_sn sae_a sae cut vddp vdd 0 sense_enable

* column under test
xcol 0 wl1 wl2 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vdd we_en d sae q vdd vddp 0 column

* the other 15 columns' cells on rows 1 and 2, and the sae gates of their
* sense amplifiers (the tail and the four reset devices, as sized in the
* amplifier). Whole amplifiers would triple the run for the same load; the
* cells stay whole, since their wordline wiring is a third of the row's load.
.subckt column_load wla wlb sae vdd vddp vss
xa vdd vdd wla vdd vss bitcell
xb vdd vdd wlb vdd vss bitcell
xtail vss sae vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
xrst_outl vddp sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.94 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
xrst_outr vddp sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.94 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
xrst_xl vddp sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.94 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
xrst_xr vddp sae vddp vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.94 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
.ends column_load
xload1 wl1 wl2 sae vdd vddp 0 column_load
xload2 wl1 wl2 sae vdd vddp 0 column_load
xload3 wl1 wl2 sae vdd vddp 0 column_load
xload4 wl1 wl2 sae vdd vddp 0 column_load
xload5 wl1 wl2 sae vdd vddp 0 column_load
xload6 wl1 wl2 sae vdd vddp 0 column_load
xload7 wl1 wl2 sae vdd vddp 0 column_load
xload8 wl1 wl2 sae vdd vddp 0 column_load
xload9 wl1 wl2 sae vdd vddp 0 column_load
xload10 wl1 wl2 sae vdd vddp 0 column_load
xload11 wl1 wl2 sae vdd vddp 0 column_load
xload12 wl1 wl2 sae vdd vddp 0 column_load
xload13 wl1 wl2 sae vdd vddp 0 column_load
xload14 wl1 wl2 sae vdd vddp 0 column_load
xload15 wl1 wl2 sae vdd vddp 0 column_load

* bitline forcing for the offset ladder: from 26.7 ns, bl - blb steps up from
* -48 mV by 16 mV every 10 ns around vdd - 50 mV, one decision a step
ven force 0 pwl(0 0 26.6n 0 26.7n 1)
vdiff diff 0 pwl(0 -0.048 39.9n -0.048 39.95n -0.032 49.9n -0.032 49.95n -0.016 59.9n -0.016 59.95n 0.000
+ 69.9n 0.000 69.95n 0.016 79.9n 0.016 79.95n 0.032 89.9n 0.032 89.95n 0.048)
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
tran 50p 100n
let supply = v(vdd)[0]
let half = supply/2
set halfv = $&half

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

* offset: the first step of the ladder at which the amplifier takes bl as
* the higher input (q high); none, or already the first, leaves it undefined
let first = -1
let step = 0
while step < 7
  let at = 30e-9 + step*10e-9 + 2.2e-9
  set atv = $&at
  meas tran decided find v(q) at=$atv
  if decided gt half
    if first lt 0
      let first = step
    end
  end
  let step = step + 1
end
if first gt 0
  let offset_mv = 1e3*(-0.048 + 0.016*(first - 0.5))
  let margin1 = 1e3*split1 - offset_mv
  let margin0 = 1e3*split0 + offset_mv
  let margin_mv = (margin1 + margin0 - abs(margin1 - margin0))/2
  print offset_mv margin_mv
else
  echo "Error: the offset lies outside the ladder"
end
.endc
.end
