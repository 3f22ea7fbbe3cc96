adiode_p block bench
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../netlist/adiode_p.sp

* SUPPLIES
V1 vdc1 0 {vdd}
V2 vdc2 0 {vdd2}
Vbias vbias 0 {vdd}

* BIAS THROUGH A PMOS MIRROR
* The reference leg is set by a resistor, as a bench stand-in for bias_core on its own copy
* of VDC1, so that the cell's supply current is measured alone.
Rref pref 0 500k
XMPR pref pref vbias vbias sg13_hv_pmos w=4u l=2u
XMPO ib pref vbias vbias sg13_hv_pmos w=4u l=2u
Vib_meter ib ib_in 0

* ARM
Varm arm_src 0 pwl(0 0 50n 0 51n {vdd} 2400n {vdd} 2401n 0)
Rarm arm_src arm 1k

* X AROUND VDC1
* A slow triangle gives the static thresholds. Then X rises through VDC1 at 60 mV/ns, peaks
* 100 mV above it and decays back over 10 ns, once armed and once disarmed.
Vmean mean 0 {vdd}
Vx src mean pwl(0 -0.05 100n -0.05 1100n 0.05 2100n -0.05 2200n -0.3 2300n -0.3
+ 2306.67n 0.1 2316.67n 0 2321.67n -0.3 2450n -0.3 2456.67n 0.1 2466.67n 0 2471.67n -0.3)
Rsrc src x 1

* DEVICE AND LOAD
X1 x vdc1 vdc2 0 ib_in arm out adiode_p
Xload out 0 cap_cmim w=3.65u l=3.65u ; 20 fF driver input

.option method=gear reltol=1e-4
.tran 50p 2500n
.control
set num_threads=1
save v(x) v(out) v(vdc1) i(V1) i(Vx) i(Vib_meter)
run
let half1 = mean(v(vdc1)) / 2
let diff = v(x) - v(vdc1)
meas tran t_on when v(out)=$&half1 rise=1 td=100n
meas tran t_off when v(out)=$&half1 fall=1 td=100n
meas tran on_threshold find diff at=$&t_on
meas tran off_threshold find diff at=$&t_off
meas tran t_out_up when v(out)=$&half1 rise=1 td=2250n
meas tran t_out_down when v(out)=$&half1 fall=1 td=2250n
meas tran off_dynamic find diff at=$&t_out_down
meas tran out_disarmed max v(out) from=2420n to=2500n
meas tran i1_armed avg i(V1) from=200n to=500n
meas tran i1_disarmed avg i(V1) from=2420n to=2450n
meas tran ib avg i(Vib_meter) from=200n to=500n
let on_threshold_mv = on_threshold * 1e3
let off_threshold_mv = off_threshold * 1e3
let off_dynamic_mv = off_dynamic * 1e3
set on_level = $&on_threshold
set off_level = $&off_threshold
meas tran t_cross_on when diff=$on_level rise=1 td=2250n
meas tran t_cross_off when diff=$off_level fall=1 td=2250n
let delay_on_ns = (t_out_up - t_cross_on) * 1e9
let delay_off_ns = (t_out_down - t_cross_off) * 1e9
let supply_armed_ua = -i1_armed * 1e6
let supply_disarmed_ua = -i1_disarmed * 1e6
let ib_ua = ib * 1e6
print on_threshold_mv off_threshold_mv off_dynamic_mv delay_on_ns delay_off_ns out_disarmed supply_armed_ua supply_disarmed_ua ib_ua
.endc
.end
