driver_p bench: delay and energy into the MPA gate
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../../netlist/power_stage.sp
.include ../../netlist/driver_p.sp

* A 1 TOhm shunt on every node lets the operating point converge at slow_cold, where it otherwise stalls in the isolbox diodes.
.option method=gear reltol=1e-4 rshunt=1e12

* RAILS
V1 vdc1 0 {vdd}
V1s vdc1s 0 {vdd}
V2 vdc2 0 {vdd2}

* AC STEPS TO VDC1 AROUND EACH WINDOW
* The tank is replaced by a source that lifts AC to VDC1 for the window and returns it to VDC2, so X falls afterwards and VMAX recharges as it would in S2.
Vac acs 0 pwl(0 {vdd2} 20n {vdd2} 25n {vdd} 70n {vdd} 75n {vdd2} 220n {vdd2} 225n {vdd} 270n {vdd} 275n {vdd2})
Rac acs ac 1

* INPUTS THROUGH 1 KOHM
* The first window is armed, the second is not and gives the baseline.
Vin ind 0 pwl(0 0 40n 0 41n {vdd} 52n {vdd} 53n 0 240n 0 241n {vdd} 252n {vdd} 253n 0)
Rin ind in 1k
Varm armd 0 pwl(0 0 10n 0 11n {vdd} 150n {vdd} 151n 0)
Rarm armd arm 1k

Xdut in arm gpa vmax vdc1 0 driver_p
Xstage ac vdc1s vdc2 0 gpa gn gfw x vmax vmin power_stage
Rgn gn vmin 1k
Rgfw gfw vmin 1k

.control
set num_threads=1
save in gpa vmax x ac vdc1 i(v1) i(v1s)
tran 0.02n 400n
let supply = vecmax(v(vdc1))
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply

meas tran t_on trig v(in) val=$&half rise=1 targ v(gpa) val=$&half fall=1
meas tran t_off trig v(in) val=$&half fall=1 targ v(gpa) val=$&half rise=1
meas tran t_fall trig v(gpa) val=$&high fall=1 targ v(gpa) val=$&low fall=1
meas tran t_rise trig v(gpa) val=$&low rise=1 targ v(gpa) val=$&high rise=1
meas tran vmax_droop min v(vmax) from=40n to=100n
meas tran gpa_low min v(gpa) from=45n to=52n
meas tran e_event integ i(v1) from=0n to=200n
meas tran i_idle avg i(v1) from=300n to=400n
meas tran e_base integ i(v1) from=200n to=400n
meas tran e_event_s integ i(v1s) from=0n to=200n
meas tran e_base_s integ i(v1s) from=200n to=400n
let delay_on_ns = 1e9 * t_on
let delay_off_ns = 1e9 * t_off
let fall_ns = 1e9 * t_fall
let rise_ns = 1e9 * t_rise
let energy_pj = -1e12 * supply * (e_event - e_base + e_event_s - e_base_s)
let energy_driver_pj = -1e12 * supply * (e_event - e_base)
echo "delay_on_ns = $&delay_on_ns"
echo "delay_off_ns = $&delay_off_ns"
echo "gpa_fall_80_20_ns = $&fall_ns"
echo "gpa_rise_20_80_ns = $&rise_ns"
echo "gpa_low_v = $&gpa_low"
echo "vmax_droop_v = $&vmax_droop"
echo "energy_event_pj = $&energy_pj"
let idle_na = -1e9 * i_idle
echo "idle_current_na = $&idle_na"
echo "energy_driver_pj = $&energy_driver_pj"
.endc
.end
