adiode_n block bench
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../../netlist/adiode_n.sp
.include ../../netlist/level_down.sp

* ONE COMPARATOR WITH ITS STIMULUS
* AC ramps down through GND at the given slope to a 100 mV dip. Once OUT is high, AC follows
* MN's 2.4 Ohm on-resistance with a current that falls from 30 mA over 13 ns and goes on
* below zero. Once OUT falls, AC rises away at 100 mV/ns. The timers and VMIN are bench-only
* behavioural sources (1 V per ns) and stand in for the power stage.
.subckt windown vdc1 vdc2 vbias arm x out slope=0.02
Rref pref 0 500k
XMPR pref pref vbias vbias sg13_hv_pmos w=4u l=2u
XMPO ib pref vbias vbias sg13_hv_pmos w=4u l=2u
Bon 0 ton i=time > 100n && ((v(out) > {vdd/2} && v(toff) < 1m) || (v(ton) > 1m && v(toff) < 1m)) ? 1 : 0
Con ton 0 1n
Ron ton 0 1g
Boff 0 toff i=time > 100n && ((v(ton) > 0.5 && v(out) < {vdd/2}) || v(toff) > 1m) ? 1 : 0
Coff toff 0 1n
Roff toff 0 1g
Bx src 0 v=-(v(toff) > 1m ? max(2.4 * (0.03 - 0.0023077 * v(ton)) - 0.1 * v(toff), -0.3) :
+ (v(ton) > 1m ? 2.4 * (0.03 - 0.0023077 * v(ton)) : min(-0.3 + {slope} * max(time - 150n, 0) * 1e9, 0.1)))
Rsrc src x 1
Cx x 0 2p
Bvmin vmin_src 0 v=min(v(x), 0)
Rvmin vmin_src vmin 10
X1 x 0 vdc1 vdc2 vmin ib arm out adiode_n
Xload out 0 cap_cmim w=3.65u l=3.65u ; driver_n input
Xdown out win vdc1 vdc2 0 level_down
.ends

* LINGER AFTER THE RELEASE
* AC ramps down through GND at the given slope. MN closes and opens one driver delay (1.73 ns)
* after the edges of OUT, through a delay line, and while it is closed AC follows its 2.4 Ohm
* with the tank current, which falls from 30 mA at 2.3 mA/ns and goes on into reverse. After
* MN opens AC sits at the given level for 5 ns, then rises at 20 mV/ns. A second window
* therefore clamps AC near GND and takes charge back, as in the receiver. In the receiver VMIN
* floats while AC is near GND, and the gate charge that driver_n removes from MN is returned
* into it, so kick lifts VMIN when MN opens and lets it decay over 5 ns.
.subckt lingern vdc1 vdc2 vbias arm x out q slope=0.05 trough=-0.017 kick=0
Rref pref 0 500k
XMPR pref pref vbias vbias sg13_hv_pmos w=4u l=2u
XMPO ib pref vbias vbias sg13_hv_pmos w=4u l=2u
Bon 0 ton i=time > 100n && (v(out) > {vdd/2} || v(ton) > 1m) ? 1 : 0
Con ton 0 1n
Ron ton 0 1g
Bgate gate_src 0 v=v(out) > {vdd/2} ? 1 : 0
Rgate gate_src gate_in 50
Tgate gate_in 0 gate 0 z0=50 td=1.73n
Rterm gate 0 50
Bopen 0 topen i=v(topen) > 1m || (v(ton) > 2.5 && v(gate) < 0.25) ? 1 : 0
Copen topen 0 1n
Ropen topen 0 1g
Bimn imn 0 v=0.03 - 0.0023077 * v(ton)
Bx src 0 v=v(gate) > 0.25 ? -2.4 * v(imn) :
+ (v(topen) > 1m ? (v(topen) < 5 ? {trough} + (-2.4 * v(imn) - {trough}) * max(1 - 2 * v(topen), 0) :
+ min({trough} + 0.02 * (v(topen) - 5), 0.3)) : max(0.3 - {slope} * max(time - 150n, 0) * 1e9, -0.3))
Rsrc src x 1
Cx x 0 2p
Bvmin vmin_src 0 v=min(v(x), 0) + (v(topen) > 1m ? {kick} * exp(-v(topen) / 5) : 0)
Rvmin vmin_src vmin 10

* MN charge, 1 V per nC
Bq 0 q i=v(gate) > 0.25 ? v(imn) : 0
Cq q 0 1n
Rq q 0 1g

X1 x 0 vdc1 vdc2 vmin ib arm out adiode_n
Xload out 0 cap_cmim w=3.65u l=3.65u ; driver_n input
Xdown out win vdc1 vdc2 0 level_down
.ends

* SUPPLIES
V1 vdc1 0 {vdd}
V1s vdc1s 0 {vdd}
V2 vdc2 0 {vdd2}
Vbias vbias 0 {vdd}

* ARM
Varm arm_src 0 pwl(0 0 50n 0 51n {vdd} 300n {vdd} 301n 0)
Rarm arm_src arm 1k

* STATIC THRESHOLDS AND SUPPLY CURRENT
* A 2 mV/ns triangle gives the static thresholds, then a step past the input while disarmed.
Rref pref 0 500k
XMPR pref pref vbias vbias sg13_hv_pmos w=4u l=2u
XMPO ib pref vbias vbias sg13_hv_pmos w=4u l=2u
Vib_meter ib ib_in 0
Vxs srcs 0 pwl(0n 0.3 100n 0.3 110n 0.05 190n -0.1 270n 0.05 280n 0.3 330n 0.3 340n -0.1 380n -0.1)
Bvmins vmins_src 0 v=min(v(xs), 0)
Rvmins vmins_src vmins 10
Rsrcs srcs xs 1
X0 xs 0 vdc1s vdc2 vmins ib_in arm outs adiode_n
Xloads outs 0 cap_cmim w=3.65u l=3.65u ; driver_n input

* DYNAMIC WINDOWS
X10 vdc1 vdc2 vbias arm x10 out10 windown slope=0.01
X80 vdc1 vdc2 vbias arm x80 out80 windown slope=0.08
X17 vdc1 vdc2 vbias arm x17 out17 q17 lingern slope=0.05 trough=-0.017
X20 vdc1 vdc2 vbias arm x20 out20 q20 lingern slope=0.05 trough=-0.020 kick=0.3

.option method=gear reltol=1e-4
.tran 20p 380n
.control
set num_threads=1
save v(xs) v(outs) v(vdc1) i(V1s) i(Vib_meter) v(x10) v(out10) v(x80) v(out80)
+ v(x17) v(out17) v(q17) v(x20) v(out20) v(q20)
+ v(x17.x1.done) v(x20.x1.done)
run
let half = mean(v(vdc1)) / 2
let ds = v(xs)
meas tran t_on_s when v(outs)=half rise=1 td=100n
meas tran t_off_s when v(outs)=half fall=1 td=100n
meas tran on_static find ds at=t_on_s
meas tran off_static find ds at=t_off_s
meas tran i_armed avg i(V1s) from=70n to=100n
meas tran i_disarmed avg i(V1s) from=310n to=380n
meas tran out_disarmed max v(outs) from=310n to=380n
meas tran ib avg i(Vib_meter) from=70n to=100n
meas tran out_arming max v(out10) from=45n to=140n
let on_static_mv = on_static * 1e3
let off_static_mv = off_static * 1e3
let supply_armed_ua = -i_armed * 1e6
let supply_disarmed_ua = -i_disarmed * 1e6
let ib_ua = ib * 1e6
print on_static_mv off_static_mv supply_armed_ua supply_disarmed_ua out_disarmed out_arming ib_ua

* Each window: on delay from AC crossing -5 mV and from AC crossing GND, AC when OUT falls,
* and the MN current when the switch opens one driver delay (1.73 ns) later.
foreach k 10 80
  let d = v(x$k)
  meas tran tc when d=-0.005 fall=1 td=100n
  meas tran tr when v(out$k)=half rise=1 td=100n
  meas tran tz when d=0 fall=1 td=100n
  meas tran tf when v(out$k)=half fall=1 td=100n
  meas tran off_mv find d at=tf
  let tau = (tf - tr) * 1e9
  let delay_on_ns_$k = (tr - tc) * 1e9
  let delay_gnd_ns_$k = (tr - tz) * 1e9
  let off_mv_$k = off_mv * 1e3
  let i_open_ma_$k = 30 - 2.3077 * (tau + 1.73)
  print delay_on_ns_$k delay_gnd_ns_$k off_mv_$k i_open_ma_$k
end

* Lingering cases: OUT pulses after 100 ns (a failed search leaves the preset zero), the
* net MN charge and the MN current at the first opening.
foreach k 17 20
  let d = v(x$k)
  meas tran tz when d=0 fall=1 td=100n
  meas tran tr when v(out$k)=half rise=1 td=100n
  meas tran tf when v(out$k)=half fall=1 td=100n
  let t2 = 0
  let t3 = 0
  meas tran t2 when v(out$k)=half rise=2 td=100n
  meas tran t3 when v(out$k)=half rise=3 td=100n
  meas tran q_end find v(q$k) at=380n
  let pulses_$k = 1 + (t2 gt 0) + (t3 gt 0)
  let charge_pc_$k = q_end * 1e3
  let delay_gnd_ns_$k = (tr - tz) * 1e9
  let i_open_ma_$k = 30 - 2.3077 * ((tf - tr) * 1e9 + 1.73)
  print pulses_$k charge_pc_$k delay_gnd_ns_$k i_open_ma_$k
end

* AC where the window latch clears, 999 if it never does
let t_rearm = 0
meas tran t_rearm when v(x17.x1.done)=half fall=1 td=100n
meas tran rearm find v(x17) at=t_rearm
let rearm_mv_17 = (t_rearm gt 0) * rearm * 1e3 + (t_rearm le 0) * 999
let t_rearm = 0
meas tran t_rearm when v(x20.x1.done)=half fall=1 td=100n
meas tran rearm find v(x20) at=t_rearm
let rearm_mv_20 = (t_rearm gt 0) * rearm * 1e3 + (t_rearm le 0) * 999
print rearm_mv_17 rearm_mv_20
.endc
.end
