pol_comp block bench
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../../netlist/pol_comp.sp

* SUPPLIES
V1 vdc1 0 {vdd}
V2 vdc2 0 {vdd2}
Vbias vbias 0 {vdd}

* BIAS FROM VDC1 THROUGH A PMOS MIRROR
* The reference leg is set by a resistor, as a bench stand-in for bias_core on its own copy
* of VDC1, so that the cell's supply current is measured alone.
Rref pref 0 1.0meg
XMPR pref pref vbias vbias sg13_hv_pmos w=2u l=2u
XMPO ib pref vbias vbias sg13_hv_pmos w=2u l=2u
Vib_meter ib ib_in 0

* TANK VOLTAGE
* 1.8 V amplitude around VDC2 (S2) after a slow first cycle for the static thresholds, then
* two carrier periods at 6.78 MHz for the delays. A second comparator sees 1.2 V (S3).
Vmean mean 0 {vdd2}
Vac src mean pwl(0 0 100n -0.1 1100n 0.1 2100n -0.1 2200n 0)
Vtank tank src sin(0 1.8 6.78meg 2200n)
Rsrc tank ac 1

* DEVICE AND LOAD
X1 ac vdc2 vdc1 0 ib_in out pol_comp
Xload out 0 cap_cmim w=3.65u l=3.65u ; 20 fF controller and driver inputs

V13 vdc13 0 {vdd}
V23 vdc23 0 {vdd2}
Rref3 pref3 0 1.0meg
XMPR3 pref3 pref3 vbias vbias sg13_hv_pmos w=2u l=2u
XMPO3 ib3 pref3 vbias vbias sg13_hv_pmos w=2u l=2u
Vtank3 tank3 mean sin(0 1.2 6.78meg 2200n)
Rsrc3 tank3 ac3 1
X3 ac3 vdc23 vdc13 0 ib3 out3 pol_comp
Xload3 out3 0 cap_cmim w=3.65u l=3.65u ; 20 fF controller and driver inputs

.option method=gear reltol=1e-4
.tran 50p 2600n
.control
set num_threads=1
save v(ac) v(out) v(ac3) v(out3) v(vdc1) v(vdc2) i(V1) i(V2) i(Vib_meter)
run
let half1 = mean(v(vdc1)) / 2
let diff = v(ac) - v(vdc2)
meas tran t_up when v(out)=$&half1 rise=1 td=300n
meas tran t_down when v(out)=$&half1 fall=1 td=1100n
meas tran rise_threshold find diff at=$&t_up
meas tran fall_threshold find diff at=$&t_down
meas tran t_cross_up when diff=0 rise=1 td=2300n
meas tran t_cross_down when diff=0 fall=1 td=2300n
meas tran t_out_up when v(out)=$&half1 rise=1 td=2300n
meas tran t_out_down when v(out)=$&half1 fall=1 td=2300n
meas tran i1 avg i(V1) from=2300n to=2595n
meas tran i2 avg i(V2) from=2300n to=2595n
meas tran i1_static avg i(V1) from=200n to=500n
meas tran ib avg i(Vib_meter) from=2300n to=2595n
let rise_threshold_mv = rise_threshold * 1e3
let fall_threshold_mv = fall_threshold * 1e3
let hysteresis_mv = rise_threshold_mv - fall_threshold_mv
let delay_rise_ns = (t_out_up - t_cross_up) * 1e9
let delay_fall_ns = (t_out_down - t_cross_down) * 1e9
let supply_ua = -(i1 + i2) * 1e6
let power_uw = -(i1 * mean(v(vdc1)) + i2 * mean(v(vdc2))) * 1e6
let ib_ua = ib * 1e6
let diff3 = v(ac3) - v(vdc2)
meas tran t3_cross_up when diff3=0 rise=1 td=2300n
meas tran t3_cross_down when diff3=0 fall=1 td=2300n
meas tran t3_out_up when v(out3)=$&half1 rise=1 td=2300n
meas tran t3_out_down when v(out3)=$&half1 fall=1 td=2300n
let delay_rise_s3_ns = (t3_out_up - t3_cross_up) * 1e9
let delay_fall_s3_ns = (t3_out_down - t3_cross_down) * 1e9
let static_ua = -i1_static * 1e6
print rise_threshold_mv fall_threshold_mv hysteresis_mv delay_rise_ns delay_fall_ns delay_rise_s3_ns delay_fall_s3_ns supply_ua power_uw ib_ua static_ua
.endc
.end
