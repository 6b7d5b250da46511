achroma-linestore power domain: sequencer, headers and clamps on the kit's transistors

* Synthesised sequencer, from make sequencer
.include build/sequencer/sky130_fd_sc_hd_cells.spice
.include build/sequencer/sequencer.spice

* Supplies
* The sequencer and the headers get their own meters, so their standby shares show.
vsup vdd 0 {vdd}
vmeter_seq vdd vdd_seq 0
vmeter_hdr vdd vdd_hdr 0

* Inputs through a driver's impedance
* The clock rises at 10 ns + k * 20 ns. Reset and sleep move 1 ns after an edge, as from a
* flop of the pipeline: reset ends at 51 ns, sleep is high from 211 ns to 2811 ns.
vclk clk_drive 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_drive clk 200
vrst rst_drive 0 pwl(0 0 51n 0 51.1n {vdd})
rrst rst_drive rst_n 200
vsleep sleep_drive 0 pwl(0 0 211n 0 211.1n {vdd} 2811n {vdd} 2811.1n 0)
rsleep sleep_drive sleep 200

* Device under test
xseq clk sleep rst_n ready iso clamp hold_n periph_rst pclk hdr_small_n hdr_large_n vdd_seq 0 sequencer
xhdr hdr_small_n hdr_large_n vdd_hdr vddp header
* The write-enable clamp, and the clamp device of two decoder rows on wl0 and wl1
xclamps we_en clamp 0 clamps
xclamp_wl0 wl0 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_wl1 wl1 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Loads on the sequencer outputs, a stand-in for the periphery's inputs
cready ready 0 50f
ciso iso 0 100f
chold hold_n 0 50f
creset periph_rst 0 50f
cpclk pclk 0 100f

* Periphery on vddp, a stand-in until the real one exists
* 20 pF of gate and junction, 10 mA for 1 ns after the first pclk edges of each wake-up,
* and a leakage path that lets vddp collapse in power-down.
cperiph vddp 0 20p
rperiph vddp 0 20k
iaccess vddp 0 pwl(0 0
+ 130.3n 0 130.4n 10m 131.4n 10m 131.5n 0
+ 170.3n 0 170.4n 10m 171.4n 10m 171.5n 0
+ 2890.3n 0 2890.4n 10m 2891.4n 10m 2891.5n 0
+ 2910.3n 0 2910.4n 10m 2911.4n 10m 2911.5n 0)

* Wordline drivers on vddp, one clamped (wl0) and a reference without clamp
* The stand-in decoder fires a wordline on every pclk pulse.
* decoder: a small inverter, enough for two driver gates
xdecp wl_sel pclk vddp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecn wl_sel pclk 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drivers: 4/2 um drives 25 fF of wordline in about 100 ps
xdrvp wl0 wl_sel vddp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvn wl0 wl_sel 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefp wl_ref wl_sel vddp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefn wl_ref wl_sel 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwl0 wl0 0 24.5f
cwl_ref wl_ref 0 24.5f

* Hold test on wl1: an off driver PMOS on a supply that has not collapsed, with no pull-down
* It has its own supply to keep its leakage out of the standby figure.
* pmos: the 4 um driver above, the largest leakage a wordline sees
vleak vdd_leak 0 {vdd}
xleakp wl1 vdd_leak vdd_leak vdd_leak sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwl1 wl1 0 24.5f

.control
set num_threads=1
save v(vdd) v(sleep) v(ready) v(iso) v(clamp) v(pclk) v(hdr_small_n) v(hdr_large_n) v(vddp)
+ v(wl0) v(wl1) v(wl_ref) v(xseq.own_clock) i(vsup) i(vmeter_seq) i(vmeter_hdr)
tran 20p 2960n

* Thresholds
meas tran vd find v(vdd) at=1n
let half = vd/2
let near = 0.98*vd

* Wake-up settling, at power-on and after power-down
meas tran settle_power_on trig v(hdr_small_n) val=$&half fall=1 targ v(vddp) val=$&near rise=1
meas tran settle_wake trig v(hdr_small_n) val=$&half td=2800n fall=1 targ v(vddp) val=$&near td=2800n rise=1
let vddp_settle_ns = settle_power_on*1e9
if settle_wake > settle_power_on
  let vddp_settle_ns = settle_wake*1e9
end
print vddp_settle_ns

* Droop under the access pulses
meas tran before_1 find v(vddp) at=130.3n
meas tran lowest_1 min v(vddp) from=130.3n to=134n
meas tran before_2 find v(vddp) at=170.3n
meas tran lowest_2 min v(vddp) from=170.3n to=174n
meas tran before_3 find v(vddp) at=2890.3n
meas tran lowest_3 min v(vddp) from=2890.3n to=2894n
meas tran before_4 find v(vddp) at=2910.3n
meas tran lowest_4 min v(vddp) from=2910.3n to=2914n
let droop_mv = (before_1 - lowest_1)*1e3
if (before_2 - lowest_2)*1e3 > droop_mv
  let droop_mv = (before_2 - lowest_2)*1e3
end
if (before_3 - lowest_3)*1e3 > droop_mv
  let droop_mv = (before_3 - lowest_3)*1e3
end
if (before_4 - lowest_4)*1e3 > droop_mv
  let droop_mv = (before_4 - lowest_4)*1e3
end
print droop_mv

* Standby, last microsecond of power-down with clk running
meas tran total_avg avg i(vsup) from=1811n to=2811n
meas tran sequencer_avg avg i(vmeter_seq) from=1811n to=2811n
meas tran header_avg avg i(vmeter_hdr) from=1811n to=2811n
meas tran vddp_down find v(vddp) at=2811n
let standby_ua = -total_avg*1e6
let standby_sequencer_ua = sequencer_avg*1e6
let standby_header_ua = header_avg*1e6
let vddp_down_mv = vddp_down*1e3
print standby_ua standby_sequencer_ua standby_header_ua vddp_down_mv

* Clocks in power-down
meas tran own_clock_peak max v(xseq.own_clock) from=305n to=2811n
meas tran pclk_peak max v(pclk) from=245n to=2811n
let own_clock_down_mv = own_clock_peak*1e3
let pclk_down_mv = pclk_peak*1e3
print own_clock_down_mv pclk_down_mv

* Step times of entry, from sleep rising
meas tran sleep_rise when v(sleep)=$&half rise=1
meas tran ready_fall when v(ready)=$&half td=200n fall=1
meas tran iso_rise when v(iso)=$&half td=200n rise=1
meas tran clamp_rise when v(clamp)=$&half td=200n rise=1
meas tran large_off when v(hdr_large_n)=$&half td=200n rise=1
meas tran small_off when v(hdr_small_n)=$&half td=200n rise=1
let ready_fall_ns = (ready_fall - sleep_rise)*1e9
let iso_rise_ns = (iso_rise - sleep_rise)*1e9
let clamp_rise_ns = (clamp_rise - sleep_rise)*1e9
let hdr_large_off_ns = (large_off - sleep_rise)*1e9
let hdr_small_off_ns = (small_off - sleep_rise)*1e9
print ready_fall_ns iso_rise_ns clamp_rise_ns hdr_large_off_ns hdr_small_off_ns

* Step times of wake-up, from sleep falling
meas tran sleep_fall when v(sleep)=$&half fall=1
meas tran small_on when v(hdr_small_n)=$&half td=2800n fall=1
meas tran large_on when v(hdr_large_n)=$&half td=2800n fall=1
meas tran iso_fall when v(iso)=$&half td=2800n fall=1
meas tran clamp_fall when v(clamp)=$&half td=2800n fall=1
meas tran ready_rise when v(ready)=$&half td=2800n rise=1
let hdr_small_on_ns = (small_on - sleep_fall)*1e9
let hdr_large_on_ns = (large_on - sleep_fall)*1e9
let iso_fall_ns = (iso_fall - sleep_fall)*1e9
let clamp_fall_ns = (clamp_fall - sleep_fall)*1e9
let ready_rise_ns = (ready_rise - sleep_fall)*1e9
print hdr_small_on_ns hdr_large_on_ns iso_fall_ns clamp_fall_ns ready_rise_ns

* Clamps: hold against an off driver, and the load they add to a wordline
meas tran wl_hold max v(wl1) from=260n to=2811n
meas tran wl_clamped when v(wl0)=$&half td=120n rise=1
meas tran wl_free when v(wl_ref)=$&half td=120n rise=1
let wl_hold_mv = wl_hold*1e3
let wl_delay_added_ps = (wl_clamped - wl_free)*1e12
print wl_hold_mv wl_delay_added_ps
.endc
.end
