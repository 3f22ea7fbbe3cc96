adiode_p block bench
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../netlist/adiode_p.sp
.include ../../netlist/level_down.sp

* BIAS CURRENT
.subckt ibias vbias ib
Rref pref 0 500k
XMPR pref pref vbias vbias sg13_hv_pmos w=4u l=2u
XMPO ib pref vbias vbias sg13_hv_pmos w=4u l=2u
.ends

* NORMAL WINDOW
* X ramps up through VDC1 at the given slope to a 100 mV peak. Once OUT is high, X follows
* the 4.2 Ohm of MPA with a current that falls from i0 at didt and goes on below zero. The
* switch itself closes and opens one driver delay (0.95 ns) after the edges of OUT, which is
* where the charge is counted. The timers are behavioural (1 V per ns) and stand in for the
* driver and the power stage.
.subckt windowp vdc1 vdc2 vbias arm x out qf qr imon slope=0.02 i0=0.02 didt=0.0025 ron=4.2
Xbias vbias ib ibias
Bon 0 ton i=time > 100n && ((v(out) > {vdd/2} && v(toff) < 1m) || (v(ton) > 1m && v(toff) < 1m)) ? 1 : 0
Con ton 0 1n
Ron ton 0 1g
Boff 0 toff i=time > 100n && ((v(ton) > 0.5 && v(out) < {vdd/2}) || v(toff) > 1m) ? 1 : 0
Coff toff 0 1n
Roff toff 0 1g
Bi imon 0 v={i0} - {didt} * v(ton)
Bx src vdc1 v=v(toff) > 0.95 ? max({ron} * v(imon) - 0.1 * (v(toff) - 0.95), -0.3) :
+ (v(ton) > 1m ? {ron} * v(imon) : min(-0.3 + {slope} * max(time - 150n, 0) * 1e9, 0.1))
Rsrc src x 1
Cx x 0 2p

* forward and reverse charge, 1 V per nC
Bqf 0 qf i=v(ton) > 0.95 && v(toff) < 0.95 ? max(v(imon), 0) : 0
Cqf qf 0 1n
Rqf qf 0 1g
Bqr 0 qr i=v(ton) > 0.95 && v(toff) < 0.95 ? max(-v(imon), 0) : 0
Cqr qr 0 1n
Rqr qr 0 1g

X1 x vdc1 vdc2 0 ib arm out adiode_p
Xload out 0 cap_cmim w=3.65u l=3.65u ; driver_p input
Xdown out win vdc1 vdc2 0 level_down
.ends

* SMALL SWING
* The tank is a 1 nF capacitor whose open-circuit voltage rises and falls at 5 mV/ns around a
* low peak. Once the switch closes, 4.2 Ohm loads it, so the current relaxes from
* (X - VDC1) / 4.2 Ohm towards the reverse tank current of -5 mA.
.subckt swingp vdc1 vdc2 vbias arm x out qf qr peak=0.025 tpeak=250n
Xbias vbias ib ibias
Bon 0 ton i=time > 100n && ((v(out) > {vdd/2} && v(toff) < 1m) || (v(ton) > 1m && v(toff) < 1m)) ? 1 : 0
Con ton 0 1n
Ron ton 0 1g
Boff 0 toff i=time > 100n && ((v(ton) > 0.5 && v(out) < {vdd/2}) || v(toff) > 1m) ? 1 : 0
Coff toff 0 1n
Roff toff 0 1g
Bu u 0 v=max({peak} - 5e6 * abs(time - {tpeak}), -0.3)
Bsw 0 drop i=v(ton) > 0.95 && v(toff) < 0.95 ? (v(u) - v(drop)) / 4.2 : 0
Cdrop drop 0 1n
Rdrop drop 0 1g
Bx src vdc1 v=v(u) - v(drop)
Rsrc src x 1
Cx x 0 2p

* forward and reverse charge, 1 V per nC
Bqf 0 qf i=v(ton) > 0.95 && v(toff) < 0.95 ? max(v(u) - v(drop), 0) / 4.2 : 0
Cqf qf 0 1n
Rqf qf 0 1g
Bqr 0 qr i=v(ton) > 0.95 && v(toff) < 0.95 ? max(v(drop) - v(u), 0) / 4.2 : 0
Cqr qr 0 1n
Rqr qr 0 1g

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
* ARM rises early, so that the arm delay and the tail of its ramp are over before the armed
* supply is read from 80 ns.
Varm arm_src 0 pwl(0 0 10n 0 11n {vdd} 450n {vdd} 451n 0)
Rarm arm_src arm 1k

* STATIC THRESHOLDS AND SUPPLY CURRENT
* A 1 mV/ns triangle gives the static thresholds, then a step past the input while disarmed.
Xbias vbias ib ibias
Vib_meter ib ib_in 0
Vxs srcs vdc1s pwl(0n -0.3 100n -0.3 110n -0.05 260n 0.1 410n -0.05 420n -0.3 480n -0.3 500n 0.1 600n 0.1)
Rsrcs srcs xs 1
X0 xs vdc1s vdc2 0 ib_in arm outs adiode_p
Xloads outs 0 cap_cmim w=3.65u l=3.65u ; driver_p input

* DYNAMIC WINDOWS
* The last window has the slowest current fall seen in the receiver.
X10 vdc1 vdc2 vbias arm x10 out10 qf10 qr10 i10 windowp slope=0.01
X20 vdc1 vdc2 vbias arm x20 out20 qf20 qr20 i20 windowp slope=0.02
X40 vdc1 vdc2 vbias arm x40 out40 qf40 qr40 i40 windowp slope=0.04
X80 vdc1 vdc2 vbias arm x80 out80 qf80 qr80 i80 windowp slope=0.08
X13 vdc1 vdc2 vbias arm x13 out13 qf13 qr13 i13 windowp slope=0.02 didt=0.0013

* SMALL SWINGS
XP12 vdc1 vdc2 vbias arm xp12 outp12 qfp12 qrp12 swingp peak=0.012
XP25 vdc1 vdc2 vbias arm xp25 outp25 qfp25 qrp25 swingp peak=0.025
XP40 vdc1 vdc2 vbias arm xp40 outp40 qfp40 qrp40 swingp peak=0.04

* The operating point does not converge at slow_cold without rshunt.
.option method=gear reltol=1e-4 rshunt=1e12
.tran 20p 600n
.control
set num_threads=1
save v(xs) v(outs) v(vdc1) i(V1s) i(Vib_meter)
save v(x10) v(out10) v(qf10) v(qr10) v(i10) v(x20) v(out20) v(qf20) v(qr20) v(i20)
save v(x40) v(out40) v(qf40) v(qr40) v(i40) v(x80) v(out80) v(qf80) v(qr80) v(i80)
save v(x13) v(out13) v(qf13) v(qr13) v(i13)
save v(xp12) v(outp12) v(qfp12) v(qrp12) v(xp25) v(outp25) v(qfp25) v(qrp25)
save v(xp40) v(outp40) v(qfp40) v(qrp40)
run
let half = mean(v(vdc1)) / 2
let ds = v(xs) - v(vdc1)
meas tran t_on_s when v(outs)=half rise=1 td=100n
meas tran t_off_s when v(outs)=half fall=last
meas tran on_static find ds at=t_on_s
meas tran off_static find ds at=t_off_s
meas tran i_armed avg i(V1s) from=80n to=100n
meas tran i_disarmed avg i(V1s) from=470n to=600n
meas tran out_disarmed max v(outs) from=460n to=600n
meas tran ib avg i(Vib_meter) from=70n to=100n
let on_static_mv = on_static * 1e3
let off_static_mv = off_static * 1e3
let supply_armed_ua = -i_armed * 1e6
let supply_disarmed_ua = -i_disarmed * 1e6
let ib_ua = ib * 1e6
print on_static_mv off_static_mv supply_armed_ua supply_disarmed_ua out_disarmed ib_ua

* Each window: on delay from X crossing VDC1 + 5 mV, X - VDC1 when OUT falls, the MP current
* when the switch opens one driver delay (0.95 ns) later, and the reverse share of the charge.
foreach k 10 20 40 80 13
  let d = v(x$k) - v(vdc1)
  let tr = 0
  let tf = 0
  meas tran tc when d=0.005 rise=1 td=100n
  meas tran tr when v(out$k)=half rise=1 td=100n
  meas tran tf when v(out$k)=half fall=1 td=100n
  meas tran off_mv find d at=tf
  let t_open = tf + 0.95e-9
  meas tran i_open find v(i$k) at=$&t_open
  meas tran q_fwd find v(qf$k) at=590n
  meas tran q_rev find v(qr$k) at=590n
  let delay_on_ns_$k = (tr - tc) * 1e9
  let off_mv_$k = off_mv * 1e3
  let i_open_ma_$k = i_open * 1e3
  let q_fwd_pc_$k = q_fwd * 1e3
  let q_rev_pct_$k = 100 * q_rev / (q_fwd + 1e-9)
  print delay_on_ns_$k off_mv_$k i_open_ma_$k q_fwd_pc_$k q_rev_pct_$k
end

* Each small swing: the peak of X - VDC1 and the net charge of its window (zero if none).
foreach k p12 p25 p40
  let d = v(x$k) - v(vdc1)
  meas tran x_peak max d from=100n to=450n
  meas tran q_fwd find v(qf$k) at=590n
  meas tran q_rev find v(qr$k) at=590n
  let x_peak_mv_$k = x_peak * 1e3
  let q_net_pc_$k = (q_fwd - q_rev) * 1e3
  let q_rev_pc_$k = q_rev * 1e3
  print x_peak_mv_$k q_net_pc_$k q_rev_pc_$k
end
.endc
.end
