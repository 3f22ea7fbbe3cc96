driver_fw bench: set delay, hold, release, forced set and VDC1 charge into the FW gate
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../../netlist/power_stage.sp
.include ../../netlist/driver_fw.sp

* A 1 TOhm shunt on every node lets the operating point converge at slow_cold, where it otherwise stalls in the isolbox diodes.
.option method=gear reltol=1e-4 rshunt=1e12

* RAILS
V1 vdc1 0 {vdd}
V1s vdc1s 0 {vdd}
V2 vdc2 0 {vdd2}

* AC TIED TO VDC2 THROUGH 1 OHM
Rac vdc2 ac 1

* INPUTS THROUGH 1 KOHM
* ARM rises half a period before IN. IN then toggles while FW is on, ARM falls at 160 ns, a second IN pulse at 200 ns must be ignored, and SET forces FW on from 300 ns to 340 ns.
Vin ind 0 pwl(0 0 80n 0 81n {vdd} 110n {vdd} 111n 0 130n 0 131n {vdd} 150n {vdd} 151n 0 200n 0 201n {vdd} 220n {vdd} 221n 0)
Rin ind in 1k
Varm armd 0 pwl(0 0 6n 0 7n {vdd} 160n {vdd} 161n 0)
Rarm armd arm 1k
Vset setd 0 pwl(0 0 300n 0 301n {vdd} 340n {vdd} 341n 0)
Rset setd set 1k

Xdut in arm set gfw vdc1 vdc2 vmin 0 driver_fw
Xstage ac vdc1s vdc2 0 gpa gn gfw x vmax vmin power_stage
Rgpa gpa vmax 1k
Rgn gn vmin 1k

* OFF STATE UNDER THE WORST S2 SWING
* AC swings from -0.8 V to 3.2 V with both rails at the tops of their bands, while the driver must hold its switch off.
V1w vdc1w 0 3.12
V2w vdc2w 0 1.248
Vsinw sinw 0 sin(1.2 2.0 6.78meg)
Rsinw sinw acw 1
Rinw inw 0 1k
Rarmw armw 0 1k
Rsetw setw 0 1k
Xdutw inw armw setw gfww vdc1w vdc2w vminw 0 driver_fw
Xstagew acw vdc1w vdc2w 0 gpaw gnw gfww xw vmaxw vminw power_stage
Rgpaw gpaw vmaxw 1k
Rgnw gnw vminw 1k

.control
set num_threads=1
save acw gfww vminw xdutw.pm xdutw.nm xdutw.gdn xdutw.off vdc1w vdc2w in arm set gfw vmin vdc1 i(v1)
tran 0.02n 420n
let supply = vecmax(v(vdc1))
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply

meas tran t_set trig v(in) val=$&half rise=1 targ v(gfw) val=$&half rise=1
meas tran t_rise trig v(gfw) val=$&low rise=1 targ v(gfw) val=$&high rise=1
meas tran t_release trig v(arm) val=$&half fall=1 targ v(gfw) val=$&half fall=1
meas tran t_fall trig v(gfw) val=$&high fall=1 targ v(gfw) val=$&low fall=1
meas tran t_force trig v(set) val=$&half rise=1 targ v(gfw) val=$&half rise=2
meas tran t_unforce trig v(set) val=$&half fall=1 targ v(gfw) val=$&half fall=2
meas tran hold_min min v(gfw) from=90n to=160n
meas tran ignored_max max v(gfw) from=180n to=290n
meas tran armed_idle_max max v(gfw) from=10n to=80n
meas tran forced_min min v(gfw) from=310n to=340n
meas tran e_on integ i(v1) from=70n to=100n
meas tran e_off integ i(v1) from=155n to=185n
meas tran i_idle avg i(v1) from=230n to=290n
meas tran e_idle integ i(v1) from=230n to=290n
let set_delay_ns = 1e9 * t_set
let gfw_rise_ns = 1e9 * t_rise
let release_delay_ns = 1e9 * t_release
let gfw_fall_ns = 1e9 * t_fall
let force_delay_ns = 1e9 * t_force
let unforce_delay_ns = 1e9 * t_unforce
let energy_pj = -1e12 * supply * (e_on + e_off - e_idle)
echo "set_delay_ns = $&set_delay_ns"
echo "gfw_rise_20_80_ns = $&gfw_rise_ns"
echo "release_delay_ns = $&release_delay_ns"
echo "gfw_fall_80_20_ns = $&gfw_fall_ns"
echo "force_delay_ns = $&force_delay_ns"
echo "unforce_delay_ns = $&unforce_delay_ns"
echo "hold_min_v = $&hold_min"
echo "ignored_max_v = $&ignored_max"
echo "armed_idle_max_v = $&armed_idle_max"
echo "forced_min_v = $&forced_min"
echo "energy_event_pj = $&energy_pj"
let charge_pc = -1e12 * (e_on + e_off - e_idle)
let charge_on_pc = -1e12 * (e_on - e_idle / 2)
echo "charge_event_pc = $&charge_pc"
echo "charge_close_pc = $&charge_on_pc"
let idle_na = -1e9 * i_idle
echo "idle_current_na = $&idle_na"
let off_drive = v(gfww) - (v(acw) - abs(v(acw))) / 2
meas tran hold_max max off_drive from=150n to=420n
let s_pull_down = vecmax(v(xdutw.gdn) - v(vminw))
let s_cascode_p = vecmax(abs(v(xdutw.pm) - v(gfww)))
let s_cascode_n = vecmax(abs(v(gfww) - v(xdutw.nm)))
let s_cascode_nb = vecmax(abs(v(gfww) - v(vminw)))
let s_cascode_ng = vecmax(abs(v(vdc2w) - v(vminw)))
let s_cascode_pg = vecmax(abs(v(vdc2w) - v(gfww)))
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
meas tran pm_min min v(xdutw.pm) from=150n to=420n
print s_pull_down s_cascode_p s_cascode_n s_cascode_nb s_cascode_ng s_cascode_pg s_pull_up
echo "off_gate_drive_max_v = $&hold_max"
echo "cascode_node_min_v = $&pm_min"
echo "stress_v = $&stress"
.endc
.end
