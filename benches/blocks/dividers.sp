divider block bench: tap ratios and currents of divider_vdc1 and divider_vdc2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../netlist/divider_vdc1.sp
.include ../../netlist/divider_vdc2.sp

V1 vdc1 0 {vdd}
V2 vdc2 0 {vdd2}
X1 vdc1 tap1 0 divider_vdc1
X2 vdc2 tap2 0 divider_vdc2

* COMPARATOR INPUTS
XL1 0 tap1 source1 source1 sg13_hv_pmos w=10u l=1u
XL2 0 tap2 source2 source2 sg13_hv_pmos w=10u l=1u
VS1 source1 0 1.2
VS2 source2 0 1.2

.control
set num_threads=1
op
let ratio_vdc1 = v(tap1) / v(vdc1)
let ratio_vdc2 = v(tap2) / v(vdc2)
let current_vdc1_ua = -i(v1) * 1e6
let current_vdc2_ua = -i(v2) * 1e6
let tap_vdc1_v = v(tap1)
let tap_vdc2_v = v(tap2)
echo "ratio_vdc1 = $&ratio_vdc1"
echo "ratio_vdc2 = $&ratio_vdc2"
echo "current_vdc1_ua = $&current_vdc1_ua"
echo "current_vdc2_ua = $&current_vdc2_ua"
echo "tap_vdc1_v = $&tap_vdc1_v"
echo "tap_vdc2_v = $&tap_vdc2_v"
.endc
.end
