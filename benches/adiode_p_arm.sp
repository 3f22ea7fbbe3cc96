adiode_p armed after a long disarm, with X 1.3 V below VDC1
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../netlist/adiode_p.sp
.include ../netlist/level_up.sp

* BIAS CURRENT
Rref pref 0 500k
XMPR pref pref vdc1 vdc1 sg13_hv_pmos w=4u l=2u
XMPO ib pref vdc1 vdc1 sg13_hv_pmos w=4u l=2u

* SUPPLIES
V1 vdc1 0 {vdd}
V2 vdc2 0 {vdd2}

* ARM FROM THE CONTROLLER
* The operating point is the disarmed state after any length of disarm. ARM then rises as the
* controller's output bridge drives it, through its level shifter.
Varm arm_source 0 pwl(0 0 20n 0 20.2n {vdd2})
Rarm arm_source arm_low 1k
Xup arm_low arm vdc1 vdc2 0 0 level_up

* X AND MPA
* X sits 1.3 V below VDC1, where it is when an S2 burst starts. Whenever OUT is high, MPA's
* 4.2 Ohm joins X to VDC1, so a false window shows as charge taken from VDC1.
Vx x_source 0 {vdd-1.3}
Rx x_source x 1
Bmp vdc1 x i=v(out) > {vdd/2} ? (v(vdc1) - v(x)) / 4.2 : 0
Bq 0 q i=v(out) > {vdd/2} ? (v(vdc1) - v(x)) / 4.2 : 0
Cq q 0 1n ; 1 V per nC
Rq q 0 1g

X1 x vdc1 vdc2 0 ib arm out adiode_p
Xload out 0 cap_cmim w=3.65u l=3.65u ; driver_p input

.option method=gear reltol=1e-4 rshunt=1e12
.tran 20p 200n
.control
set num_threads=1
save v(out) v(q) v(vdc1) v(arm) v(x1.armed)
run
meas tran out_peak max v(out) from=20n to=200n
meas tran charge find v(q) at=200n
let half = mean(v(vdc1)) / 2
meas tran t_arm when v(arm)=half rise=1
meas tran t_armed when v(x1.armed)=half rise=1
let out_peak_v = out_peak
let arm_charge_pc = charge * 1e3
let arm_delay_ns = (t_armed - t_arm) * 1e9
print out_peak_v arm_charge_pc arm_delay_ns
.endc
.end
