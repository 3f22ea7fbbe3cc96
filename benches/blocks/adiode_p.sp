adiode_p block bench
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../netlist/adiode_p.sp
.include ../../netlist/level_down.sp

* ONE COMPARATOR WITH ITS STIMULUS
* X ramps up through VDC1 at the given slope to a 100 mV peak. Once OUT is high, X follows
* MP's 5.6 Ohm on-resistance with a current that falls from 20 mA at 2.5 mA/ns and goes on
* below zero. Once OUT falls, X drops away at 100 mV/ns. The timers are bench-only
* behavioural sources (1 V per ns) and stand in for the power stage.
.subckt windowp vdc1 vdc2 vbias arm x out slope=0.02
Rref pref 0 500k
XMPR pref pref vbias vbias sg13_hv_pmos w=4u l=2u
XMPO ib pref vbias vbias sg13_hv_pmos w=4u l=2u
Bon 0 ton i=time > 100n && ((v(out) > {vdd/2} && v(toff) < 1m) || (v(ton) > 1m && v(toff) < 1m)) ? 1 : 0
Con ton 0 1n
Ron ton 0 1g
Boff 0 toff i=time > 100n && ((v(ton) > 0.5 && v(out) < {vdd/2}) || v(toff) > 1m) ? 1 : 0
Coff toff 0 1n
Roff toff 0 1g
Bx src vdc1 v=v(toff) > 1m ? max(5.6 * (0.02 - 0.0025 * v(ton)) - 0.1 * v(toff), -0.3) :
+ (v(ton) > 1m ? 5.6 * (0.02 - 0.0025 * v(ton)) : min(-0.3 + {slope} * max(time - 150n, 0) * 1e9, 0.1))
Rsrc src x 1
Cx x 0 2p
X1 x vdc1 vdc2 0 ib arm out adiode_p
Xload out 0 cap_cmim w=3.65u l=3.65u ; driver_p input
Xdown out win vdc1 vdc2 0 level_down
.ends

* SUPPLIES
V1 vdc1 0 {vdd}
V1s vdc1s 0 {vdd}
V2 vdc2 0 {vdd2}
Vbias vbias 0 {vdd}

* ARM
Varm arm_src 0 pwl(0 0 50n 0 51n {vdd} 450n {vdd} 451n 0)
Rarm arm_src arm 1k

* STATIC THRESHOLDS AND SUPPLY CURRENT
* A 1 mV/ns triangle gives the static thresholds, then a step past the input while disarmed.
Rref pref 0 500k
XMPR pref pref vbias vbias sg13_hv_pmos w=4u l=2u
XMPO ib pref vbias vbias sg13_hv_pmos w=4u l=2u
Vib_meter ib ib_in 0
Vxs srcs vdc1s pwl(0n -0.3 100n -0.3 110n -0.05 260n 0.1 410n -0.05 420n -0.3 480n -0.3 500n 0.1 600n 0.1)
Rsrcs srcs xs 1
X0 xs vdc1s vdc2 0 ib_in arm outs adiode_p
Xloads outs 0 cap_cmim w=3.65u l=3.65u ; driver_p input

* DYNAMIC WINDOWS
X10 vdc1 vdc2 vbias arm x10 out10 windowp slope=0.01
X20 vdc1 vdc2 vbias arm x20 out20 windowp slope=0.02
X40 vdc1 vdc2 vbias arm x40 out40 windowp slope=0.04
X80 vdc1 vdc2 vbias arm x80 out80 windowp slope=0.08

.option method=gear reltol=1e-4
.tran 20p 600n
.control
set num_threads=1
save v(xs) v(outs) v(vdc1) i(V1s) i(Vib_meter) v(x10) v(out10) v(x20) v(out20) v(x40) v(out40) v(x80) v(out80)
run
let half = mean(v(vdc1)) / 2
let ds = v(xs) - v(vdc1)
meas tran t_on_s when v(outs)=half rise=1 td=100n
meas tran t_off_s when v(outs)=half fall=1 td=100n
meas tran on_static find ds at=t_on_s
meas tran off_static find ds at=t_off_s
meas tran i_armed avg i(V1s) from=70n to=100n
meas tran i_disarmed avg i(V1s) from=470n to=600n
meas tran out_disarmed max v(outs) from=460n to=600n
meas tran ib avg i(Vib_meter) from=70n to=100n
let on_static_mv = on_static * 1e3
let off_static_mv = off_static * 1e3
let supply_armed_ua = -i_armed * 1e6
let supply_disarmed_ua = -i_disarmed * 1e6
let ib_ua = ib * 1e6
print on_static_mv off_static_mv supply_armed_ua supply_disarmed_ua out_disarmed ib_ua

* Each window: on delay from X crossing VDC1 + 5 mV, X - VDC1 when OUT falls, and the MP
* current when the switch opens one driver delay (0.95 ns) later.
foreach k 10 20 40 80
  let d = v(x$k) - v(vdc1)
  meas tran tc when d=0.005 rise=1 td=100n
  meas tran tr when v(out$k)=half rise=1 td=100n
  meas tran tf when v(out$k)=half fall=1 td=100n
  meas tran off_mv find d at=tf
  let tau = (tf - tr) * 1e9
  let delay_on_ns_$k = (tr - tc) * 1e9
  let off_mv_$k = off_mv * 1e3
  let i_open_ma_$k = 20 - 2.5 * (tau + 0.95)
  print delay_on_ns_$k off_mv_$k i_open_ma_$k
end
.endc
.end
