bias_core start-up from a VDC1 ramp with every node discharged
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../netlist/bias_core.sp

* SUPPLIES
* Both rails ramp from zero in 5 us, VDC1 through the 1 Ohm of a supply path.
VS1 vdc1_source 0 pwl(0 0 0.5u 0 5.5u {vdd})
RS1 vdc1_source vdc1 1
V2 vdc2 0 pwl(0 0 0.5u 0 5.5u {vdd2})

* TRIM CODE 15
VT0 trim0_drive 0 {vdd2}
VT1 trim1_drive 0 {vdd2}
VT2 trim2_drive 0 {vdd2}
VT3 trim3_drive 0 {vdd2}
VT4 trim4_drive 0 0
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
save v(vdc1) v(ok) i(vmadp) i(vmadn) i(vmpol) i(vmreg1) i(vmreg2) i(vmtmr) i(vmon)
tran 10n 40u uic
meas tran t_supply when v(vdc1)=2.7 rise=1
meas tran final_adp avg i(vmadp) from=35u to=40u
let error_adp = abs(i(vmadp) / final_adp - 1)
meas tran last_adp when error_adp=0.05 cross=last
meas tran final_adn avg i(vmadn) from=35u to=40u
let error_adn = abs(i(vmadn) / final_adn - 1)
meas tran last_adn when error_adn=0.05 cross=last
meas tran final_pol avg i(vmpol) from=35u to=40u
let error_pol = abs(i(vmpol) / final_pol - 1)
meas tran last_pol when error_pol=0.05 cross=last
meas tran final_reg1 avg i(vmreg1) from=35u to=40u
let error_reg1 = abs(i(vmreg1) / final_reg1 - 1)
meas tran last_reg1 when error_reg1=0.05 cross=last
meas tran final_reg2 avg i(vmreg2) from=35u to=40u
let error_reg2 = abs(i(vmreg2) / final_reg2 - 1)
meas tran last_reg2 when error_reg2=0.05 cross=last
meas tran final_tmr avg i(vmtmr) from=35u to=40u
let error_tmr = abs(i(vmtmr) / final_tmr - 1)
meas tran last_tmr when error_tmr=0.05 cross=last
meas tran final_mon avg i(vmon) from=35u to=40u
let error_mon = abs(i(vmon) / final_mon - 1)
meas tran last_mon when error_mon=0.05 cross=last
let settled = max(vecmax(last_adp), vecmax(last_adn))
let settled = max(settled, last_pol)
let settled = max(settled, last_reg1)
let settled = max(settled, last_reg2)
let settled = max(settled, last_tmr)
let settled = max(settled, last_mon)
let settle_us = (settled - t_supply) * 1e6
let settle_us = max(settle_us, 0)
let imon_final_ua = final_mon * 1e6
let half_vdc1 = 0.5 * v(vdc1)
meas tran t_ok when v(ok)=half_vdc1 rise=last
meas tran ib_ok_v avg v(ok) from=35u to=40u
let ib_ok_us = (t_ok - t_supply) * 1e6
echo "settle_us = $&settle_us"
echo "imon_final_ua = $&imon_final_ua"
echo "ib_ok_us = $&ib_ok_us"
echo "ib_ok_v = $&ib_ok_v"
.endc
.end
