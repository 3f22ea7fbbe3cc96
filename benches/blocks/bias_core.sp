bias_core block bench: output currents at trim codes 15, 0 and 31, core supply current
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../netlist/bias_core.sp

.param code=15
.param bit0='code-2*floor(code/2)' bit1='floor(code/2)-2*floor(code/4)' bit2='floor(code/4)-2*floor(code/8)'
.param bit3='floor(code/8)-2*floor(code/16)' bit4='floor(code/16)'

* SUPPLIES
V1 vdc1 0 {vdd}
V2 vdc2 0 {vdd2}

* TRIM CODE
VT0 trim0_drive 0 {bit0*vdd2}
VT1 trim1_drive 0 {bit1*vdd2}
VT2 trim2_drive 0 {bit2*vdd2}
VT3 trim3_drive 0 {bit3*vdd2}
VT4 trim4_drive 0 {bit4*vdd2}
RT0 trim0_drive trim0 1k
RT1 trim1_drive trim1 1k
RT2 trim2_drive trim2 1k
RT3 trim3_drive trim3 1k
RT4 trim4_drive trim4 1k

X1 vdc1 vdc2 0 trim0 trim1 trim2 trim3 trim4 adp adn pol reg1 reg2 tmr mon ok bias_core

* CONSUMER LOADS
VMADP adp adp_load 0
VMADN adn adn_load 0
VMPOL pol pol_load 0
VMREG1 reg1 reg1_load 0
VMREG2 reg2 reg2_load 0
VMTMR tmr tmr_load 0
XLADP adp_load adp_load 0 0 sg13_hv_nmos w=4u l=1u
XLADN adn_load adn_load 0 0 sg13_hv_nmos w=4u l=1u
XLPOL pol_load pol_load 0 0 sg13_hv_nmos w=2u l=1u
XLREG1 reg1_load reg1_load 0 0 sg13_hv_nmos w=0.5u l=1u
XLREG2 reg2_load reg2_load 0 0 sg13_hv_nmos w=0.5u l=1u
XLTMR tmr_load tmr_load 0 0 sg13_hv_nmos w=1u l=1u
VMON mon 0 1.0

* IB_OK LOAD
CLOK ok 0 20f
XLOKN ok_next ok 0 0 sg13_hv_nmos w=1u l=0.45u
XLOKP ok_next ok vdc1 vdc1 sg13_hv_pmos w=2u l=0.4u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdc1) v(adp) v(reg1) v(ok) i(v1) i(vmadp) i(vmadn) i(vmpol) i(vmreg1) i(vmreg2) i(vmtmr) i(vmon)

* CODE 15, SETTLED TRANSIENT
tran 10n 4u
meas tran ib_adp avg i(vmadp) from=3u to=4u
meas tran ib_adn avg i(vmadn) from=3u to=4u
meas tran ib_pol avg i(vmpol) from=3u to=4u
meas tran ib_reg1 avg i(vmreg1) from=3u to=4u
meas tran ib_reg2 avg i(vmreg2) from=3u to=4u
meas tran ib_tmr avg i(vmtmr) from=3u to=4u
meas tran imon avg i(vmon) from=3u to=4u
meas tran supply avg i(v1) from=3u to=4u
meas tran vdc1_v avg v(vdc1) from=3u to=4u
meas tran v_adp avg v(adp) from=3u to=4u
meas tran v_reg1 avg v(reg1) from=3u to=4u
meas tran ib_ok_v avg v(ok) from=3u to=4u
let outputs = ib_adp + ib_adn + ib_pol + ib_reg1 + ib_reg2 + ib_tmr + imon
let ib_adp_ua = ib_adp * 1e6
let ib_adn_ua = ib_adn * 1e6
let ib_pol_ua = ib_pol * 1e6
let ib_reg1_ua = ib_reg1 * 1e6
let ib_reg2_ua = ib_reg2 * 1e6
let ib_tmr_ua = ib_tmr * 1e6
let imon_ua = imon * 1e6
let core_ua = (-supply - outputs) * 1e6
let core_uw = core_ua * vdc1_v
echo "ib_adp_ua = $&ib_adp_ua"
echo "ib_adn_ua = $&ib_adn_ua"
echo "ib_pol_ua = $&ib_pol_ua"
echo "ib_reg1_ua = $&ib_reg1_ua"
echo "ib_reg2_ua = $&ib_reg2_ua"
echo "ib_tmr_ua = $&ib_tmr_ua"
echo "imon_ua = $&imon_ua"
echo "core_ua = $&core_ua"
echo "core_uw = $&core_uw"
echo "v_adp = $&v_adp"
echo "v_reg1 = $&v_reg1"
echo "ib_ok_v = $&ib_ok_v"
set imon_code15 = $&imon

* CODES 0 AND 31
alterparam code=0
reset
op
let scale_code0 = i(vmon) / $imon_code15
let ib_adp_code0_ua = i(vmadp) * 1e6
let ib_reg1_code0_ua = i(vmreg1) * 1e6
echo "ib_adp_code0_ua = $&ib_adp_code0_ua"
echo "ib_reg1_code0_ua = $&ib_reg1_code0_ua"
echo "scale_code0 = $&scale_code0"
alterparam code=31
reset
op
let scale_code31 = i(vmon) / $imon_code15
let ib_adp_code31_ua = i(vmadp) * 1e6
let ib_reg1_code31_ua = i(vmreg1) * 1e6
echo "ib_adp_code31_ua = $&ib_adp_code31_ua"
echo "ib_reg1_code31_ua = $&ib_reg1_code31_ua"
echo "scale_code31 = $&scale_code31"

* IMON COMPLIANCE AT CODE 31, 0 TO 2 V
dc vmon 0 2 0.1
meas dc imon_0v find i(vmon) at=0
meas dc imon_2v find i(vmon) at=2
let imon_compliance_pct = 100 * (imon_0v - imon_2v) / imon_2v
echo "imon_compliance_pct = $&imon_compliance_pct"
.endc
.end
