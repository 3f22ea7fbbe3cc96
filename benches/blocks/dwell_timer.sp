dwell_timer period and short restart
.include $ROOT/benches/blocks/include/fixtures.sp
.include ../../netlist/dwell_timer.sp

* SUPPLIES
V1 vdc1 0 {vdd}
V2 vdc2_src 0 {vdd2}
R2 vdc2_src vdc2 1

* SINGLE PERIOD, THEN A SHORT RESTART FROM A DEEP DISCHARGE
* START rises at 20 ns and stays high well after DONE, so the ramp discharges fully. It then
* falls for 1.5 ns between half-swing points, through the controller's output resistance.
Vstart start_src 0 pwl(0 0 20n 0 20.2n {vdd2} 250n {vdd2} 250.2n 0 251.5n 0 251.7n {vdd2})
Rstart start_src start 1k
Xbias vdc1 ib bias_mirror current=1u
X1 start ib vdc2 0 done dwell_timer
Xload done 0 cap_cmim w=2.6u l=2.6u ; 10 fF controller input

.option method=gear reltol=1e-4
.tran 20p 500n 0 50p
.control
set num_threads=1
save v(start) v(done) v(vdc2) v(x1.ramp)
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
.endc
.end
