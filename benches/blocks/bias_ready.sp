bias_ready reading IB_OK and holding the arm shifters
.include $ROOT/benches/blocks/include/fixtures.sp
.include ../../netlist/bias_ready.sp
.include ../../netlist/level_up.sp
.include ../../netlist/level_down.sp
.include ../../netlist/driver_p.sp
.include ../../netlist/adiode_p.sp

* SUPPLIES
V1 vdc1_src 0 {vdd}
Rw_ana1 vdc1_src vdc1 1
V2 vdc2_src 0 {vdd2}
Rw_ana2 vdc2_src vdc2 1

* IB_OK
* In the receiver IB_OK is the drain node of a 100 nA source against a 40 nA sink. Here it
* climbs from GND to VDC1 in 1 us, stays, and falls back in 1 us, through 100 kOhm.
Vok ok_src 0 pwl(0 0 100n 0 1.1u {vdd} 1.6u {vdd} 2.6u 0)
Rok ok_src ib_ok 100k
Xready ib_ok ok ok_b vdc1 0 bias_ready

* HELD SHIFTERS
* The controller asks for the arm all the time, so OUT rises only when the hold lets go. The
* other two shifters on OK_B load it as in the receiver.
Vin in_src 0 {vdd2}
Rin in_src in 1k
Xup in out vdc1 vdc2 0 ok_b level_up
Xup_n 0 out_n vdc1 vdc2 0 ok_b level_up
Xup_fw 0 out_fw vdc1 vdc2 0 ok_b level_up
Cout_n out_n 0 25f ; driver_n and adiode_n arms
Cout_fw out_fw 0 25f ; driver_fw arm

* NEXT STAGES
* OUT drives the ARM inputs of driver_p and adiode_p, idle with no window, and OK reaches the
* controller through level_down.
Xdriver 0 out gpa vdc1 vdc1 0 driver_p
Cgpa gpa 0 2p ; MPA gate
Xbias vdc1 ib bias_mirror current=4u
Vx x 0 {vdd-1.3}
Xadiode x vdc1 vdc2 0 ib out win adiode_p
Cwin win 0 25f ; driver_p input
Xdown ok bias_ok vdc1 vdc2 0 level_down
Cbias_ok bias_ok 0 10f ; controller input

.option method=gear reltol=1e-4 rshunt=1e12
.tran 20p 3u 0 1n
.control
set num_threads=1
save v(ib_ok) v(ok) v(ok_b) v(out) v(vdc1) v(bias_ok)
run
let half = mean(v(vdc1)) / 2
let n = length(time)

* TRIP POINTS
let t_up = -1
let t_down = -1
meas tran t_up when v(ok)=$&half rise=1
meas tran t_down when v(ok)=$&half fall=1
meas tran ok_up find v(ib_ok) at=$&t_up
meas tran ok_down find v(ib_ok) at=$&t_down
let trip_frac = ok_up / (2 * half)
echo "trip_frac = $&trip_frac"
let trip_frac = ok_down / (2 * half)
echo "trip_frac = $&trip_frac"

* HOLD TRIP POINTS
* OK_B moves with IB_OK at the slope of the first inverter, about 50 ns for its full swing, so
* the held OUT is timed against IB_OK and not against OK_B.
let t_out = -1
meas tran t_out when v(out)=$&half rise=1
meas tran ok_release find v(ib_ok) at=$&t_out
let hold_frac = ok_release / (2 * half)
echo "hold_frac = $&hold_frac"
meas tran t_out when v(out)=$&half fall=1
meas tran ok_hold find v(ib_ok) at=$&t_out
let hold_frac = ok_hold / (2 * half)
echo "hold_frac = $&hold_frac"

* OUT EDGES
* One rise when the hold lets go and one fall when it takes hold again.
let high = v(out) gt half
let out_edges = mean(abs(high[1,n-1] - high[0,n-2])) * (n - 1)
echo "out_edges = $&out_edges"
.endc
.end
