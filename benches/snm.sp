* read SNM and write trip of one bitcell at the supply {vdd}
vsup vdd 0 {vdd}
vbl bl 0 dc {vdd} pwl(0 {vdd} 1e-09 {vdd} 2.01e-07 -0.4)
vblb blb 0 {vdd}
vwl wl 0 {vdd}
vu u 0 0
xcell bl_xcell blb_xcell wl vdd 0 bitcell
vbl_xcell bl bl_xcell 0
vblb_xcell blb blb_xcell 0
ba_xcell fa_xcell 0 v = v(xcell.qb) + v(u)
ra_xcell fa_xcell xcell.q 1e12
bb_xcell fb_xcell 0 v = v(xcell.q) - v(u)
rb_xcell fb_xcell xcell.qb 1e12
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0
.control
set num_threads=1
op
let supply = v(vdd)
set vs = $&supply
set vc = $&supply
* read butterfly
alter vsup dc = $vs
alter vbl dc = $vs
alter vblb dc = $vs
alter vwl dc = $vs
alter ra_xcell = 1e-3
dc vu -$vs $vs 0.01
set plot_a = $curplot
let sum_xcell = v(xcell.q) + v(xcell.qb)
let q_xcell = v(xcell.q)
alter ra_xcell = 1e12
alter rb_xcell = 1e-3
dc vu -$vs $vs 0.01
alter rb_xcell = 1e12
let top = $vs + 1e-3
let inside = ({$plot_a}.q_xcell le top) * (v(xcell.qb) le top)
let split = {$plot_a}.sum_xcell - v(xcell.q) - v(xcell.qb)
let lobe_a = 500 * vecmax(split * inside - 9 * (1 - inside))
let lobe_b = 500 * vecmax(-split * inside - 9 * (1 - inside))
let snm = (lobe_a + lobe_b - abs(lobe_a - lobe_b)) / 2
echo "read_snm_mv = $&snm"
* write ramp
alter vsup dc = $vc
alter vbl dc = $vc
alter vblb dc = $vc
alter vwl dc = $vc
tran 5e-10 2.01e-07 0 5e-10
let flipped = v(xcell.q) lt v(xcell.qb)
let trip = 1000 * vecmax(flipped * v(bl) - 9 * (1 - flipped))
let start = flipped[0]
let trip = trip * (1 - start) - 9000 * start
echo "write_trip_mv = $&trip"
.endc
.end
