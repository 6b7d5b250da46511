* row decoder: wordline rise from wl_en, wrong-row glitches on address changes, read cut

* One wordline's load: the access devices of a cell in each of the 16 columns
* (one onto a node held low, one onto vdd) and the wordline wiring, 1.6 fF a
* cell in the bitcell's extraction, for 16 cells and the replica column's
* pass-through. Their mismatch does not matter, so each is one device of 16
* in parallel.
.subckt wordline_load wl vdd vss
xaccess vdd wl held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xaccess_high vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xhold held vdd vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.28 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16
cwire wl vss 27.2f
.ends wordline_load

* supplies, vddp straight from the supply without the power-down header
vsup vdd 0 {vdd}
vper vddp 0 {vdd}

* Nine accesses, one every 4 ns from 2 ns, to rows 0 15 5 10 0 15 5 10 0, with
* wl_en high for 2 ns. The first four address changes settle 0.2 ns before
* wl_en rises, the last four start as wl_en falls. Accesses 1, 3, 5 and 7 are
* reads: cut rises 1.6 ns after wl_en, while the wordline is high.
vwlen wlen_src 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0
+ 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0 14n 0 14.1n {vdd} 16n {vdd} 16.1n 0
+ 18n 0 18.1n {vdd} 20n {vdd} 20.1n 0 22n 0 22.1n {vdd} 24n {vdd} 24.1n 0
+ 26n 0 26.1n {vdd} 28n {vdd} 28.1n 0 30n 0 30.1n {vdd} 32n {vdd} 32.1n 0
+ 34n 0 34.1n {vdd} 36n {vdd} 36.1n 0)
rwlen wlen_src wl_en 50
vcut cut_src 0 pwl(0 0 7.6n 0 7.7n {vdd} 8.6n {vdd} 8.7n 0 15.6n 0 15.7n {vdd} 16.6n {vdd} 16.7n 0
+ 23.6n 0 23.7n {vdd} 24.6n {vdd} 24.7n 0 31.6n 0 31.7n {vdd} 32.6n {vdd} 32.7n 0)
rcut cut_src cut 50
* addresses 0 15 5 10 0 15 5 10 0, bits 0 and 2 from one source and 1 and 3 from the other
va0 a0_src 0 pwl(0 0 5.7n 0 5.8n {vdd} 13.7n {vdd} 13.8n 0 20n 0 20.1n {vdd} 28n {vdd} 28.1n 0)
va1 a1_src 0 pwl(0 0 5.7n 0 5.8n {vdd} 9.7n {vdd} 9.8n 0 13.7n 0 13.8n {vdd} 17.7n {vdd} 17.8n 0
+ 20n 0 20.1n {vdd} 24n {vdd} 24.1n 0 28n 0 28.1n {vdd} 32n {vdd} 32.1n 0)
ra0 a0_src al0 50
ra1 a1_src al1 50
ra2 a0_src al2 50
ra3 a1_src al3 50
vclamp clamp_src 0 0
rclamp clamp_src clamp 50

xdec al0 al1 al2 al3 wl_en cut clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddp vdd 0 row_decoder
xload0 wl0 vdd 0 wordline_load
xload1 wl1 vdd 0 wordline_load
xload2 wl2 vdd 0 wordline_load
xload3 wl3 vdd 0 wordline_load
xload4 wl4 vdd 0 wordline_load
xload5 wl5 vdd 0 wordline_load
xload6 wl6 vdd 0 wordline_load
xload7 wl7 vdd 0 wordline_load
xload8 wl8 vdd 0 wordline_load
xload9 wl9 vdd 0 wordline_load
xload10 wl10 vdd 0 wordline_load
xload11 wl11 vdd 0 wordline_load
xload12 wl12 vdd 0 wordline_load
xload13 wl13 vdd 0 wordline_load
xload14 wl14 vdd 0 wordline_load
xload15 wl15 vdd 0 wordline_load

.control
set num_threads=1
save vdd wl_en cut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
tran 10p 38n
let supply = v(vdd)[0]
let half = supply/2
let high = 0.9*supply
set halfv = $&half
set highv = $&high

* wl_en at 50% to the selected wordline at 90%, every access
meas tran en0 when v(wl_en)=$halfv rise=1
meas tran en1 when v(wl_en)=$halfv rise=2
meas tran en2 when v(wl_en)=$halfv rise=3
meas tran en3 when v(wl_en)=$halfv rise=4
meas tran en4 when v(wl_en)=$halfv rise=5
meas tran en5 when v(wl_en)=$halfv rise=6
meas tran en6 when v(wl_en)=$halfv rise=7
meas tran en7 when v(wl_en)=$halfv rise=8
meas tran en8 when v(wl_en)=$halfv rise=9
meas tran up0 when v(wl0)=$highv rise=1 td=2n
meas tran up1 when v(wl15)=$highv rise=1 td=6n
meas tran up2 when v(wl5)=$highv rise=1 td=10n
meas tran up3 when v(wl10)=$highv rise=1 td=14n
meas tran up4 when v(wl0)=$highv rise=1 td=18n
meas tran up5 when v(wl15)=$highv rise=1 td=22n
meas tran up6 when v(wl5)=$highv rise=1 td=26n
meas tran up7 when v(wl10)=$highv rise=1 td=30n
meas tran up8 when v(wl0)=$highv rise=1 td=34n
let rises = vector(9)
let rises[0] = up0 - en0
let rises[1] = up1 - en1
let rises[2] = up2 - en2
let rises[3] = up3 - en3
let rises[4] = up4 - en4
let rises[5] = up5 - en5
let rises[6] = up6 - en6
let rises[7] = up7 - en7
let rises[8] = up8 - en8
let wordline_ns = 1e9*vecmax(rises)

* read cut: cut at 50% to the wordline falling through 50%
meas tran cut1 when v(cut)=$halfv rise=1
meas tran cut3 when v(cut)=$halfv rise=2
meas tran cut5 when v(cut)=$halfv rise=3
meas tran cut7 when v(cut)=$halfv rise=4
meas tran down1 when v(wl15)=$halfv fall=1 td=7.6n
meas tran down3 when v(wl10)=$halfv fall=1 td=15.6n
meas tran down5 when v(wl15)=$halfv fall=1 td=23.6n
meas tran down7 when v(wl10)=$halfv fall=1 td=31.6n
let falls = vector(4)
let falls[0] = down1 - cut1
let falls[1] = down3 - cut3
let falls[2] = down5 - cut5
let falls[3] = down7 - cut7
let cut_ns = 1e9*vecmax(falls)

* Wrong row: every wordline from 2 ns (after the operating point) to the end,
* except that a selected line is left out from its access's wl_en rise until
* the next access's, so that its own fall is not counted but anything left of
* it when the next row rises is.
let t = time
let run = t gt 2e-9
let off0 = run*((t lt 2e-9) + (t ge 6e-9))*((t lt 18e-9) + (t ge 22e-9))*(t lt 34e-9)
let off15 = run*((t lt 6e-9) + (t ge 10e-9))*((t lt 22e-9) + (t ge 26e-9))
let off5 = run*((t lt 10e-9) + (t ge 14e-9))*((t lt 26e-9) + (t ge 30e-9))
let off10 = run*((t lt 14e-9) + (t ge 18e-9))*((t lt 30e-9) + (t ge 34e-9))
let worst = v(wl0)*off0
let next = v(wl15)*off15
let worst = (worst + next + abs(worst - next))/2
let next = v(wl5)*off5
let worst = (worst + next + abs(worst - next))/2
let next = v(wl10)*off10
let worst = (worst + next + abs(worst - next))/2
let next = v(wl1)*run
let worst = (worst + next + abs(worst - next))/2
let next = v(wl2)*run
let worst = (worst + next + abs(worst - next))/2
let next = v(wl3)*run
let worst = (worst + next + abs(worst - next))/2
let next = v(wl4)*run
let worst = (worst + next + abs(worst - next))/2
let next = v(wl6)*run
let worst = (worst + next + abs(worst - next))/2
let next = v(wl7)*run
let worst = (worst + next + abs(worst - next))/2
let next = v(wl8)*run
let worst = (worst + next + abs(worst - next))/2
let next = v(wl9)*run
let worst = (worst + next + abs(worst - next))/2
let next = v(wl11)*run
let worst = (worst + next + abs(worst - next))/2
let next = v(wl12)*run
let worst = (worst + next + abs(worst - next))/2
let next = v(wl13)*run
let worst = (worst + next + abs(worst - next))/2
let next = v(wl14)*run
let worst = (worst + next + abs(worst - next))/2
let wrong_row_pct = 100*vecmax(worst)/supply

print wordline_ns wrong_row_pct cut_ns
.endc
.end
