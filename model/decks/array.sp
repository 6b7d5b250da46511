* model block bench: cell current, bitline and replica-bitline capacitance, replica trip level

* supplies
vsup vdd 0 {vdd}
vper vddp 0 {vdd}

* read current: 16 cells, each with its own bitline meter, wordline on, q = 0 on bl
vwl_on wl_on 0 {vdd}
xread0 rbl0 vdd wl_on vdd 0 bitcell
xread1 rbl1 vdd wl_on vdd 0 bitcell
xread2 rbl2 vdd wl_on vdd 0 bitcell
xread3 rbl3 vdd wl_on vdd 0 bitcell
xread4 rbl4 vdd wl_on vdd 0 bitcell
xread5 rbl5 vdd wl_on vdd 0 bitcell
xread6 rbl6 vdd wl_on vdd 0 bitcell
xread7 rbl7 vdd wl_on vdd 0 bitcell
vread0 vdd rbl0 0
vread1 vdd rbl1 0
vread2 vdd rbl2 0
vread3 vdd rbl3 0
vread4 vdd rbl4 0
vread5 vdd rbl5 0
vread6 vdd rbl6 0
vread7 vdd rbl7 0

* leakage onto a bitline: wordline off, q = 0 on bl
xleak0 lbl0 vdd 0 vdd 0 bitcell
xleak1 lbl1 vdd 0 vdd 0 bitcell
xleak2 lbl2 vdd 0 vdd 0 bitcell
xleak3 lbl3 vdd 0 vdd 0 bitcell
xleak4 lbl4 vdd 0 vdd 0 bitcell
xleak5 lbl5 vdd 0 vdd 0 bitcell
xleak6 lbl6 vdd 0 vdd 0 bitcell
xleak7 lbl7 vdd 0 vdd 0 bitcell
vleak0 vdd lbl0 0
vleak1 vdd lbl1 0
vleak2 vdd lbl2 0
vleak3 vdd lbl3 0
vleak4 vdd lbl4 0
vleak5 vdd lbl5 0
vleak6 vdd lbl6 0
vleak7 vdd lbl7 0

.nodeset v(xread0.q)=0 v(xread1.q)=0 v(xread2.q)=0 v(xread3.q)=0
+ v(xread4.q)=0 v(xread5.q)=0 v(xread6.q)=0 v(xread7.q)=0
+ v(xleak0.q)=0 v(xleak1.q)=0 v(xleak2.q)=0 v(xleak3.q)=0
+ v(xleak4.q)=0 v(xleak5.q)=0 v(xleak6.q)=0 v(xleak7.q)=0

* bitline capacitance: the column with every wordline off, precharged until
* 1 ns, then a constant current drawn from each bitline
vpre pre_src 0 pwl(0 0 1n 0 1.05n {vdd})
rpre pre_src pre_n 50
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vdd 0 0 0 q_col vdd vddp 0 column
idraw_bl xcol.bl 0 pwl(0 0 1.1n 0 1.15n {draw_current})
idraw_blb xcol.blb 0 pwl(0 0 1.1n 0 1.15n {draw_current})

* replica bitline capacitance, the same way; wl_en low keeps rwl off
xrep 0 pre_n 0 rtrip rwl vdd vddp 0 replica
idraw_rbl xrep.rbl 0 pwl(0 0 1.1n 0 1.15n {draw_current})

* replica trip level: rbl of a second replica forced and swept
xtrip 0 vdd 0 trip_out trip_rwl vdd vddp 0 replica
vforce xtrip.rbl 0 {vdd}

.param draw_current = 20u draw_top = 0.1 draw_bottom = 0.4
.csparam supply = {vdd}
.csparam top_drop = {draw_top}
.csparam bottom_drop = {draw_bottom}

.control
set num_threads=1
* read current against the wordline level, in tenths of vdd; the sweep runs a
* step past vdd so that vdd itself lies inside it
let tenth = supply/10
let beyond = supply*1.15
dc vwl_on 0 $&beyond $&tenth
let i_read = (i(vread0) + i(vread1) + i(vread2) + i(vread3) + i(vread4) + i(vread5) + i(vread6) + i(vread7))/8
let level = 0
repeat 11
  let at_level = level*supply/10
  meas dc i_cell$&level find i_read at=$&at_level
  let level = level + 1
end

op
let i_leak = (i(vleak0) + i(vleak1) + i(vleak2) + i(vleak3) + i(vleak4) + i(vleak5) + i(vleak6) + i(vleak7))/8
print i_leak

dc vforce 0 $&supply 0.01
let half = supply/2
set halfv = $&half
meas dc v_trip when v(trip_out)=$halfv fall=1

tran 5p 6n
let top = supply - top_drop
let bottom = supply - bottom_drop
set topv = $&top
set bottomv = $&bottom
meas tran bl_top when v(xcol.bl)=$topv fall=1
meas tran bl_bottom when v(xcol.bl)=$bottomv fall=1
meas tran blb_top when v(xcol.blb)=$topv fall=1
meas tran blb_bottom when v(xcol.blb)=$bottomv fall=1
meas tran rbl_top when v(xrep.rbl)=$topv fall=1
meas tran rbl_bottom when v(xrep.rbl)=$bottomv fall=1
.endc
.end
