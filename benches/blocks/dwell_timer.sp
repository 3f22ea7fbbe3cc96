dwell_timer period and short restart
.include $ROOT/benches/blocks/include/fixtures.sp
.include ../../netlist/dwell_timer.sp

* SUPPLIES
V1 vdc1 0 {vdd}
V2 vdc2_src 0 {vdd2}
R2 vdc2_src vdc2 1

* INVERTER ON VDC2
* Standard-cell sized, for the controller's path from DONE to START.
.subckt inv_lv in out vdc2
XMP out in vdc2 vdc2 sg13_lv_pmos w=1.12u l=0.13u
XMN out in 0 0 sg13_lv_nmos w=0.74u l=0.13u
Cw out 0 5f ; wire estimate
.ends

* SINGLE PERIOD, THEN A SHORT RESTART FROM A DEEP DISCHARGE
* START rises at 20 ns and stays high well after DONE, so the ramp discharges fully. It then
* falls for 1.5 ns between half-swing points, through the controller's output resistance.
Vstart start_src 0 pwl(0 0 20n 0 20.2n {vdd2} 250n {vdd2} 250.2n 0 251.5n 0 251.7n {vdd2})
Rstart start_src start 1k
Xbias vdc1 ib bias_mirror current=1u
X1 start ib vdc2 0 done dwell_timer
Xload done 0 cap_cmim w=2.6u l=2.6u ; 10 fF controller input

* SELF-RESTARTING TICK
* START = not DONE through five inverters, each loaded with 60 fF so that the chain takes
* about 1 ns, as the controller's path from DONE to START does through its bridges and logic.
* START then stays low for about 1.5 ns. The start-up pulse releases the loop at 20 ns.
Vkick kick_src 0 pwl(0 {vdd2} 20n {vdd2} 20.2n 0)
Rkick kick_src kick 1k
XMK tick_start kick 0 0 sg13_lv_nmos w=3u l=0.13u ; holds START low until 20 ns
Xbias_tick vdc1 ib_tick bias_mirror current=1u
X2 tick_start ib_tick vdc2 0 tick_done dwell_timer
Xinv1 tick_done tick_a vdc2 inv_lv
Xinv2 tick_a tick_b vdc2 inv_lv
Xinv3 tick_b tick_c vdc2 inv_lv
Xinv4 tick_c tick_d vdc2 inv_lv
Xinv5 tick_d tick_start vdc2 inv_lv
Cd_a tick_a 0 60f
Cd_b tick_b 0 60f
Cd_c tick_c 0 60f
Cd_d tick_d 0 60f

.option method=gear reltol=1e-4
.tran 20p 800n 0 50p
.control
set num_threads=1
save v(start) v(done) v(vdc2) v(x1.ramp) v(tick_start) v(tick_done) v(x2.ramp)
run
rusage all
let half = mean(v(vdc2)) / 2

* PERIOD AND RESTART
let t_start1 = -1
let t_done1 = -1
let t_stop = -1
let t_clear = -1
let t_start2 = -1
let t_done2 = -1
meas tran t_start1 when v(start)=$&half rise=1
meas tran t_done1 when v(done)=$&half rise=1
meas tran t_stop when v(start)=$&half fall=1
meas tran t_clear when v(done)=$&half fall=1
meas tran t_start2 when v(start)=$&half rise=2
meas tran t_done2 when v(done)=$&half rise=1 td=$&t_start2
let period_ns = (t_done1 - t_start1) * 1e9
let low_ns = (t_start2 - t_stop) * 1e9
let clear_ns = (t_clear - t_stop) * 1e9
let restart_period_ns = (t_done2 - t_start2) * 1e9
if (t_done2 lt 0) or (t_clear lt 0)
  let restart_period_ns = 0
end
meas tran ramp_at_start find v(x1.ramp) at=$&t_start2
meas tran vdc2_at_start find v(vdc2) at=$&t_start2
let precharge_residue_mv = (vdc2_at_start - ramp_at_start) * 1e3
echo "period_ns = $&period_ns"
echo "start_low_ns = $&low_ns"
echo "done_clear_ns = $&clear_ns"
echo "restart_period_ns = $&restart_period_ns"
echo "precharge_residue_mv = $&precharge_residue_mv"

* ramp slope near its start, to put the residue in time
let t_a = t_start1 + 20e-9
let t_b = t_start1 + 60e-9
meas tran ramp_a find v(x1.ramp) at=$&t_a
meas tran ramp_b find v(x1.ramp) at=$&t_b
let slope_mv_ns = (ramp_a - ramp_b) * 1e3 / 40
let residue_ns = precharge_residue_mv / slope_mv_ns
echo "ramp_slope_mv_ns = $&slope_mv_ns"
echo "residue_ns = $&residue_ns"

* TICK
* Periods from one rise of DONE to the next, how long START stays low each time, and the
* timer's own period from the rise of START, against the single period from a full precharge.
let k = 1
while k le 3
  let t_rise = -1
  let t_next = -1
  let t_low = -1
  let t_high = -1
  let next = k + 1
  meas tran t_rise when v(tick_done)=$&half rise=$&k
  meas tran t_next when v(tick_done)=$&half rise=$&next
  meas tran t_low when v(tick_start)=$&half fall=1 td=$&t_rise
  meas tran t_high when v(tick_start)=$&half rise=1 td=$&t_low
  let tick_ns = (t_next - t_rise) * 1e9
  if (t_rise lt 0) or (t_next lt 0)
    let tick_ns = 0
  end
  let tick_low_ns = (t_high - t_low) * 1e9
  let tick_shortfall_ns = period_ns - (t_next - t_high) * 1e9
  if (t_next lt 0) or (t_high lt 0)
    let tick_shortfall_ns = 999
  end
  meas tran ramp_tick find v(x2.ramp) at=$&t_high
  meas tran vdc2_tick find v(vdc2) at=$&t_high
  let tick_residue_mv = (vdc2_tick - ramp_tick) * 1e3
  echo "tick_period_ns = $&tick_ns"
  echo "tick_start_low_ns = $&tick_low_ns"
  echo "tick_residue_mv = $&tick_residue_mv"
  echo "tick_shortfall_ns = $&tick_shortfall_ns"
  let k = k + 1
end
.endc
.end
