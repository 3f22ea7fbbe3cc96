driver_n bench: delay and energy into the MN gate
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../../netlist/power_stage.sp
.include ../../netlist/driver_n.sp

* A 1 TOhm shunt on every node lets the operating point converge at slow_cold, where it otherwise stalls in the isolbox diodes.
.option method=gear reltol=1e-4 rshunt=1e12

* RAILS
V1 vdc1 0 {vdd}
V1s vdc1s 0 {vdd}
V2 vdc2 0 {vdd2}

* AC TIED TO VDC2 THROUGH 1 OHM
* The MN current from VDC2 is left out of the energy, which counts only the driver's own VDC1 supply.
Rac vdc2 ac 1

* INPUTS THROUGH 1 KOHM
* The first window is armed, the second is not and gives the baseline.
Vin ind 0 pwl(0 0 40n 0 41n {vdd} 52n {vdd} 53n 0 240n 0 241n {vdd} 252n {vdd} 253n 0)
Rin ind in 1k
Varm armd 0 pwl(0 0 10n 0 11n {vdd} 150n {vdd} 151n 0)
Rarm armd arm 1k

Xdut in arm gn vdc1 vdc2 vmin 0 driver_n
Xstage ac vdc1s vdc2 0 gpa gn gfw x vmax vmin power_stage
Rgpa gpa vmax 1k
Rgfw gfw vmin 1k

* OFF STATE UNDER THE WORST S2 SWING
* AC swings from -0.8 V to 3.2 V with both rails at the tops of their bands, while the driver must hold its switch off.
V1w vdc1w 0 3.12
V2w vdc2w 0 1.248
Vsinw sinw 0 sin(1.2 2.0 6.78meg)
Rsinw sinw acw 1
Rinw inw 0 1k
Rarmw armw 0 1k
Xdutw inw armw gnw vdc1w vdc2w vminw 0 driver_n
Xstagew acw vdc1w vdc2w 0 gpaw gnw gfww xw vmaxw vminw power_stage
Rgpaw gpaw vmaxw 1k
Rgfww gfww vminw 1k

.control
set num_threads=1
save acw gnw vminw xdutw.pm xdutw.nm xdutw.gdn xdutw.off vdc1w vdc2w in gn vmin ac vdc1 i(v1)
tran 0.02n 400n
let supply = vecmax(v(vdc1))
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply

meas tran t_on trig v(in) val=$&half rise=1 targ v(gn) val=$&half rise=1
meas tran t_off trig v(in) val=$&half fall=1 targ v(gn) val=$&half fall=1
meas tran t_rise trig v(gn) val=$&low rise=1 targ v(gn) val=$&high rise=1
meas tran t_fall trig v(gn) val=$&high fall=1 targ v(gn) val=$&low fall=1
meas tran gn_high max v(gn) from=45n to=52n
meas tran vmin_peak max v(vmin) from=50n to=100n
meas tran e_event integ i(v1) from=0n to=200n
meas tran i_idle avg i(v1) from=300n to=400n
meas tran e_base integ i(v1) from=200n to=400n
let delay_on_ns = 1e9 * t_on
let delay_off_ns = 1e9 * t_off
let rise_ns = 1e9 * t_rise
let fall_ns = 1e9 * t_fall
let energy_pj = -1e12 * supply * (e_event - e_base)
echo "delay_on_ns = $&delay_on_ns"
echo "delay_off_ns = $&delay_off_ns"
echo "gn_rise_20_80_ns = $&rise_ns"
echo "gn_fall_80_20_ns = $&fall_ns"
echo "gn_high_v = $&gn_high"
echo "vmin_peak_v = $&vmin_peak"
echo "energy_event_pj = $&energy_pj"
let idle_na = -1e9 * i_idle
echo "idle_current_na = $&idle_na"
let off_drive = v(gnw) - (v(acw) - abs(v(acw))) / 2
meas tran hold_max max off_drive from=150n to=400n
let s_pull_down = vecmax(v(xdutw.gdn) - v(vminw))
let s_cascode_p = vecmax(abs(v(xdutw.pm) - v(gnw)))
let s_cascode_n = vecmax(abs(v(gnw) - v(xdutw.nm)))
let s_cascode_nb = vecmax(abs(v(gnw) - v(vminw)))
let s_cascode_ng = vecmax(abs(v(vdc2w) - v(vminw)))
let s_cascode_pg = vecmax(abs(v(vdc2w) - v(gnw)))
let s_pull_up = vecmax(abs(v(vdc1w) - v(xdutw.pm)))
let stress = s_pull_down
if s_cascode_p > stress
  let stress = s_cascode_p
end
if s_cascode_n > stress
  let stress = s_cascode_n
end
if s_cascode_nb > stress
  let stress = s_cascode_nb
end
if s_cascode_ng > stress
  let stress = s_cascode_ng
end
if s_cascode_pg > stress
  let stress = s_cascode_pg
end
if s_pull_up > stress
  let stress = s_pull_up
end
meas tran pm_min min v(xdutw.pm) from=150n to=400n
print s_pull_down s_cascode_p s_cascode_n s_cascode_nb s_cascode_ng s_cascode_pg s_pull_up
echo "off_gate_drive_max_v = $&hold_max"
echo "cascode_node_min_v = $&pm_min"
echo "stress_v = $&stress"
.endc
.end
