power_stage on-resistance at gate drive and off-state leakage
.include ../../netlist/power_stage.sp

* A 1 TOhm shunt on every node lets the operating point converge at slow_cold, where it otherwise stalls in the isolbox diodes.
.option method=gear reltol=1e-4 rshunt=1e12

* RAILS
V1 vdc1 0 {vdd}
V2 vdc2 0 {vdd2}

* ON RESISTANCE
* Each switch carries about 30 mA, the start of a conduction window, from a source 3 V beyond
* its far rail through 100 Ohm. Each gate sits where its driver puts it: GPA at GND, GN at
* VDC1 and GFW at VDC1, with VMIN and VMAX from the stage's own selectors.
Vtp tp 0 {vdd+3.08}
Rtp tp acp 100
Xrp acp vdc1 vdc2 0 0 gnp gfp xp vmaxp vminp power_stage
Rgnp gnp vminp 50
Rgfp gfp vminp 50

Vtn tn 0 -3.08
Rtn tn acn 100
Xrn acn vdc1 vdc2 0 gpn vdc1 gfn xn vmaxn vminn power_stage
Rgpn gpn vmaxn 50
Rgfn gfn vminn 50

Vtf tf 0 {vdd2+3.01}
Rtf tf acf 100
Xrf acf vdc1 vdc2 0 gpf gnf vdc1 xf vmaxf vminf power_stage
Rgpf gpf vmaxf 50
Rgnf gnf vminf 50

* LEAKAGE WITH EVERY SWITCH OFF
* AC is held at each end of the S2 swing, 0.1 V above VDC1 and 0.7 V below GND, with each
* gate at its off level. With AC only 0.1 V above VDC1 neither VMAX selector conducts, so VMAX
* has no DC level. GPA is therefore held at AC, where VMAX sits at the top of an S2 swing.
Vlh lh 0 {vdd+0.1}
Rlh lh ach 1
Xlh ach vdc1 vdc2 0 gph gnh gfh xh vmaxh vminh power_stage
Rgph gph ach 50
Rgnh gnh vminh 50
Rgfh gfh vminh 50

Vll ll 0 -0.7
Rll ll acl 1
Xll acl vdc1 vdc2 0 gpl gnl gfl xl vmaxl vminl power_stage
Rgpl gpl vmaxl 50
Rgnl gnl vminl 50
Rgfl gfl vminl 50

.control
set num_threads=1
op
let ron_mp_ohm = (v(acp) - v(vdc1)) / (-i(vtp))
let ron_mn_ohm = -v(acn) / i(vtn)
let ron_fw_ohm = (v(acf) - v(vdc2)) / (-i(vtf))
let test_ma = -1000 * i(vtp)
let leak_high_ua = -1e6 * i(vlh)
let leak_low_ua = 1e6 * i(vll)
echo "ron_mp_ohm = $&ron_mp_ohm"
echo "ron_mn_ohm = $&ron_mn_ohm"
echo "ron_fw_ohm = $&ron_fw_ohm"
echo "test_current_ma = $&test_ma"
echo "leak_high_ua = $&leak_high_ua"
echo "leak_low_ua = $&leak_low_ua"
.endc
.end
