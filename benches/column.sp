* column read under mismatch: both data values, split at sae, sense-amplifier offset
.include cells/column.spice

* The wordline-to-sae delay t_sae (ns) is the access bench's wl_sae_ns at the
* same corner, given as a corner parameter of the configuration.
.param t_wl1 = 8n
.param t_wl2 = 11n
.param t_sae1 = {t_wl1 + 0.05n + t_sae*1n}
.param t_sae2 = {t_wl2 + 0.05n + t_sae*1n}

* supplies
vsup vdd 0 {vdd}
vper vddp 0 {vdd}

* controls through 50 ohm, 100 ps edges (sae 50 ps, as from its large driver)
* Two writes through the column's own driver (row 1 gets a 1, row 2 a 0),
* two reads, then from 13.5 ns the offset ladder: precharge off, bitlines forced.
vpre pre_src 0 pwl(0 0 2n 0 2.1n {vdd} 3.4n {vdd} 3.5n 0 5n 0 5.1n {vdd} 6.4n {vdd} 6.5n 0
+ 7.8n 0 7.9n {vdd} 9.9n {vdd} 10n 0 10.8n 0 10.9n {vdd} 12.9n {vdd} 13n 0 13.4n 0 13.5n {vdd})
rpre pre_src pre_n 50
vwe we_src 0 pwl(0 0 2.2n 0 2.3n {vdd} 3.3n {vdd} 3.4n 0 5.2n 0 5.3n {vdd} 6.3n {vdd} 6.4n 0)
rwe we_src we_en 50
vd d_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
rd d_src d 50
vwl1 wl1_src 0 pwl(0 0 2.3n 0 2.4n {vdd} 3.2n {vdd} 3.3n 0 {t_wl1} 0 {t_wl1 + 0.1n} {vdd}
+ {t_sae1 + 0.1n} {vdd} {t_sae1 + 0.2n} 0)
rwl1 wl1_src wl1 50
vwl2 wl2_src 0 pwl(0 0 5.3n 0 5.4n {vdd} 6.2n {vdd} 6.3n 0 {t_wl2} 0 {t_wl2 + 0.1n} {vdd}
+ {t_sae2 + 0.1n} {vdd} {t_sae2 + 0.2n} 0)
rwl2 wl2_src wl2 50
vsae sae_read 0 pwl(0 0 {t_sae1 - 0.025n} 0 {t_sae1 + 0.025n} {vdd} 9.7n {vdd} 9.75n 0
+ {t_sae2 - 0.025n} 0 {t_sae2 + 0.025n} {vdd} 12.7n {vdd} 12.75n 0)
vsae_ladder sae_ladder 0 pwl(0 0 14.4n 0 14.45n {vdd} 15.8n {vdd} 15.85n 0 24.4n 0 24.45n {vdd} 25.8n {vdd} 25.85n 0
+ 34.4n 0 34.45n {vdd} 35.8n {vdd} 35.85n 0 44.4n 0 44.45n {vdd} 45.8n {vdd} 45.85n 0
+ 54.4n 0 54.45n {vdd} 55.8n {vdd} 55.85n 0 64.4n 0 64.45n {vdd} 65.8n {vdd} 65.85n 0 74.4n 0 74.45n {vdd} 75.8n {vdd} 75.85n 0)
bsae sae_src 0 v = v(sae_read) + v(sae_ladder)
rsae sae_src sae 50

* column under test, the other rows off
xcol 0 wl1 wl2 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vdd we_en d sae q vdd vddp 0 column

* bitline forcing for the offset ladder: from 14 ns, bl - blb steps up from
* -48 mV by 16 mV every 10 ns around vdd - 50 mV, one decision a step. The
* amplifier's long reset devices need several ns of sae low between
* decisions at sf_cold.
ven force 0 pwl(0 0 13.5n 0 13.6n 1)
vdiff diff 0 pwl(0 -0.048 24n -0.048 24.05n -0.032 34n -0.032 34.05n -0.016 44n -0.016 44.05n 0.000
+ 54n 0.000 54.05n 0.016 64n 0.016 64.05n 0.032 74n 0.032 74.05n 0.048)
bfbl fbl 0 v = {vdd} - 0.05 + v(diff)/2
bfblb fblb 0 v = {vdd} - 0.05 - v(diff)/2
bfbl_i bl_force 0 i = v(force) * (v(bl_force) - v(fbl)) * 0.01
bfblb_i blb_force 0 i = v(force) * (v(blb_force) - v(fblb)) * 0.01
vmbl xcol.bl bl_force 0
vmblb xcol.blb blb_force 0

.control
set num_threads=1
save q sae vdd xcol.bl xcol.blb
tran 50p 83.5n
let supply = v(vdd)[0]
let half = supply/2
set halfv = $&half

* reads
let one = v(xcol.bl) - v(xcol.blb)
let zero = v(xcol.blb) - v(xcol.bl)
meas tran q1 find v(q) at=9.6n
meas tran q0 find v(q) at=12.6n
meas tran split1 find one when v(sae)=$halfv rise=1 td=7n to=10.5n
meas tran split0 find zero when v(sae)=$halfv rise=1 td=10.5n to=13.5n
let bit_errors = 2 - (q1 gt half) - (q0 lt half)
let split_mv = 1e3*(split1 + split0 - abs(split1 - split0))/2
print bit_errors split_mv

* offset: the first step of the ladder at which the amplifier takes bl as
* the higher input (q high); none, or already the first, leaves it undefined
let first = -1
let step = 0
while step < 7
  let at = 14e-9 + step*10e-9 + 1.75e-9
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
