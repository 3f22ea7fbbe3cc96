pol_watch detection, switching and clear
.include $ROOT/benches/blocks/include/fixtures.sp
.include ../../netlist/pol_watch.sp

.param per={1/6.78e6} t_watch=50n t_first={t_watch+per}
.param t_resume={t_first+27*per} t_drop={t_first+46*per}

* SUPPLIES
* Each block has its own VDC2 source, so that its current can be read.
V1 vdc1 0 {vdd}
V2 vdc2 0 {vdd2}
V2_low vdc2 vdc2_low 0
V2_high vdc2 vdc2_high 0
V2_still vdc2 vdc2_still 0

* BIAS
* The dwell timer's bias diode, fed with exactly the nominal 1 uA.
Xbias vdc1 ib bias_mirror current=1u
XMB ib ib 0 0 sg13_hv_nmos w=1u l=2u

* WATCH
* Rises at 50 ns and falls while both blocks report a silent pol.
Vwatch watch_src 0 pwl(0 0 {t_watch} 0 {t_watch+0.3n} {vdd2} {t_drop} {vdd2} {t_drop+0.3n} 0)
Rwatch watch_src watch 1k

* POL
* A square wave at 30 % or 70 % duty with 0.3 ns edges. The gate selects the square wave or a
* held level, and both change only while the wave is at that level, so they add no edge. POL
* is low while WATCH rises and starts switching one carrier period later with a rising edge.
* It switches for 12 periods and stops, resumes for 4 periods after 15 silent periods, and stops
* again. The 30 % wave stops low after a falling edge and the 70 % wave stops high after a
* rising edge, 0.3 of a period after the last falling edge, which gives the shortest detection.
Vsq30 sq30 0 pulse(0 {vdd2} {t_first} 0.3n 0.3n {0.3*per-0.3n} {per})
Vsq70 sq70 0 pulse(0 {vdd2} {t_first} 0.3n 0.3n {0.7*per-0.3n} {per})
Vgate30 gate30 0 pwl(0 0 {t_first-10n} 0 {t_first-9.9n} 1 {t_first+12*per-10n} 1
+ {t_first+12*per-9.9n} 0 {t_resume-10n} 0 {t_resume-9.9n} 1 {t_resume+4*per-10n} 1
+ {t_resume+4*per-9.9n} 0)
Vgate70 gate70 0 pwl(0 0 {t_first-10n} 0 {t_first-9.9n} 1 {t_first+11.35*per} 1
+ {t_first+11.35*per+0.1n} 0 {t_resume+0.35*per} 0 {t_resume+0.35*per+0.1n} 1
+ {t_resume+3.35*per} 1 {t_resume+3.35*per+0.1n} 0)
Vlevel70 level70 0 pwl(0 0 {t_first+0.35*per} 0 {t_first+0.35*per+0.1n} {vdd2})
Bpol30 pol30_src 0 v = v(gate30) > 0.5 ? v(sq30) : 0
Bpol70 pol70_src 0 v = v(gate70) > 0.5 ? v(sq70) : v(level70)
Rpol30 pol30_src pol30 1k
Rpol70 pol70_src pol70 1k

* BLOCKS
* Two more blocks see a pol that never switches, held low and held high.
X1 pol30 watch ib vdc2_low 0 silent30 pol_watch
X2 pol70 watch ib vdc2_high 0 silent70 pol_watch
X3 0 watch ib vdc2_still 0 silent_low pol_watch
X4 vdc2 watch ib vdc2_still 0 silent_high pol_watch
Xload30 silent30 0 cap_cmim w=2.6u l=2.6u ; 10 fF controller input
Xload70 silent70 0 cap_cmim w=2.6u l=2.6u ; 10 fF controller input
Xload_low silent_low 0 cap_cmim w=2.6u l=2.6u ; 10 fF controller input
Xload_high silent_high 0 cap_cmim w=2.6u l=2.6u ; 10 fF controller input

.tran 50p 7.45u 0 1n
.control
set num_threads=1
save v(watch) v(pol30) v(pol70) v(silent30) v(silent70) v(silent_low) v(silent_high)
+ v(x1.hold) v(x2.hold) v(x1.top) v(x2.top) v(x1.pol_b) v(x2.pol_b) i(v2_low) i(v2_high) v(vdc2)
run
rusage all
let half = mean(v(vdc2)) / 2
let tenth = mean(v(vdc2)) / 10
let per = 1/6.78e6
let t_first = 50e-9 + per
let t_resume = t_first + 27*per
let n = length(time)
let m = n - 1
let k = n - 2

* TIMES
let t_watch = -1
let t_drop = -1
meas tran t_watch when v(watch)=$&half rise=1
meas tran t_drop when v(watch)=$&half fall=1

* DETECTION
* From the last pol edge of the first phase to SILENT at half of VDC2, and from WATCH rising
* when pol never switches.
let t_stop30 = -1
let t_stop70 = -1
let t_silent30 = -1
let t_silent70 = -1
let t_silent_low = -1
let t_silent_high = -1
meas tran t_stop30 when v(pol30)=$&half fall=12
meas tran t_stop70 when v(pol70)=$&half rise=12
meas tran t_silent30 when v(silent30)=$&half rise=1
meas tran t_silent70 when v(silent70)=$&half rise=1
meas tran t_silent_low when v(silent_low)=$&half rise=1
meas tran t_silent_high when v(silent_high)=$&half rise=1
let detect_low_ns = (t_silent30 - t_stop30) * 1e9
let detect_high_ns = (t_silent70 - t_stop70) * 1e9
let watch_low_ns = (t_silent_low - t_watch) * 1e9
let watch_high_ns = (t_silent_high - t_watch) * 1e9
echo "detect_low_ns = $&detect_low_ns"
echo "detect_high_ns = $&detect_high_ns"
echo "detect_watch_ns = $&watch_low_ns"
echo "detect_watch_ns = $&watch_high_ns"

* SWITCHING
* SILENT edges from WATCH rising to the end of the first phase, and in the resumed phase,
* where exactly one is expected. The hold margin is the lowest hold voltage in the first phase
* less the hold voltage at which SILENT passes a tenth of VDC2 when pol stops.
let s30 = v(silent30) gt half
let s70 = v(silent70) gt half
let e30 = abs(s30[1,$&m] - s30[0,$&k])
let e70 = abs(s70[1,$&m] - s70[0,$&k])
let t_edge = time[1,$&m]
let phase30 = (t_edge gt t_watch) * (t_edge lt t_stop30 + 1e-9)
let phase70 = (t_edge gt t_watch) * (t_edge lt t_stop70 + 1e-9)
let edges30 = mean(e30 * phase30) * length(e30)
let edges70 = mean(e70 * phase70) * length(e70)
echo "switching_edges_30 = $&edges30"
echo "switching_edges_70 = $&edges70"
let t_end = t_resume + 4*per
let resume = (t_edge gt t_resume - 5e-9) * (t_edge lt t_end)
let resume30 = mean(e30 * resume) * length(e30)
let resume70 = mean(e70 * resume) * length(e70)
echo "resume_edges_30 = $&resume30"
echo "resume_edges_70 = $&resume70"
let trip30 = -1
let trip70 = -1
let low30 = -1
let low70 = -1
meas tran trip30 find v(x1.hold) when v(silent30)=$&tenth rise=1
meas tran trip70 find v(x2.hold) when v(silent70)=$&tenth rise=1
meas tran low30 min v(x1.hold) from=$&t_watch to=$&t_stop30
meas tran low70 min v(x2.hold) from=$&t_watch to=$&t_stop70
let margin30 = (low30 - trip30) * 1e3
let margin70 = (low70 - trip70) * 1e3
echo "hold_margin_mv = $&margin30"
echo "hold_margin_mv = $&margin70"
echo "hold_trip_v = $&trip30"

* RESUME
* Pol edges from the end of the silence up to and including the one that clears SILENT.
let t_clear30 = -1
let t_clear70 = -1
meas tran t_clear30 when v(silent30)=$&half fall=1
meas tran t_clear70 when v(silent70)=$&half fall=1
let p30 = v(pol30) gt half
let p70 = v(pol70) gt half
let q30 = abs(p30[1,$&m] - p30[0,$&k]) * (t_edge gt t_resume - 5e-9) * (t_edge lt t_clear30)
let q70 = abs(p70[1,$&m] - p70[0,$&k]) * (t_edge gt t_resume - 5e-9) * (t_edge lt t_clear70)
let clear_edges30 = mean(q30) * length(q30)
let clear_edges70 = mean(q70) * length(q70)
echo "resume_pol_edges_30 = $&clear_edges30"
echo "resume_pol_edges_70 = $&clear_edges70"

* CLEAR
* WATCH falls while every block holds SILENT high.
let t_off30 = -1
let t_off70 = -1
let t_off_low = -1
let t_off_high = -1
meas tran t_off30 when v(silent30)=$&half fall=1 td=$&t_drop
meas tran t_off70 when v(silent70)=$&half fall=1 td=$&t_drop
meas tran t_off_low when v(silent_low)=$&half fall=1 td=$&t_drop
meas tran t_off_high when v(silent_high)=$&half fall=1 td=$&t_drop
let clear30 = (t_off30 - t_drop) * 1e9
let clear70 = (t_off70 - t_drop) * 1e9
let clear_low = (t_off_low - t_drop) * 1e9
let clear_high = (t_off_high - t_drop) * 1e9
echo "clear_ns = $&clear30"
echo "clear_ns = $&clear70"
echo "clear_ns = $&clear_low"
echo "clear_ns = $&clear_high"

* RAILS
* Largest excursion of an inner node above VDC2 or below GND over the whole run.
let rail = 0
foreach node x1.hold x2.hold x1.top x2.top x1.pol_b x2.pol_b
  let over = maximum(v($node) - v(vdc2))
  let under = -minimum(v($node))
  if over gt rail
    let rail = over
  end
  if under gt rail
    let rail = under
  end
end
let rail_mv = rail * 1e3
echo "rail_mv = $&rail_mv"

* SUPPLY
* Mean VDC2 current over six periods of steady switching, and while SILENT is high.
let t_a = t_first + 5*per
let t_b = t_first + 11*per
let t_c = t_silent30 + 100e-9
let t_d = t_resume - 10e-9
meas tran i30 avg i(v2_low) from=$&t_a to=$&t_b
meas tran i70 avg i(v2_high) from=$&t_a to=$&t_b
meas tran i_silent avg i(v2_low) from=$&t_c to=$&t_d
let supply30 = i30 * 1e9
let supply70 = i70 * 1e9
let supply_silent = i_silent * 1e9
echo "supply_na = $&supply30"
echo "supply_na = $&supply70"
echo "supply_silent_na = $&supply_silent"
.endc
.end
