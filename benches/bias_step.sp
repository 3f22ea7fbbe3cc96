bias_core output currents for a 200 mV, 1 ns step on VDC1
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../netlist/bias_core.sp

* SUPPLIES
* VDC1 steps up by 200 mV at 2 us and back down at 7 us, each with a 1 ns edge.
VS1 vdc1_source 0 pwl(0 {vdd} 2u {vdd} 2.001u {vdd+0.2} 7u {vdd+0.2} 7.001u {vdd})
RS1 vdc1_source vdc1 1
V2 vdc2 0 {vdd2}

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

X1 vdc1 vdc2 0 trim0 trim1 trim2 trim3 trim4 adp adn pol reg1 reg2 tmr mon bias_core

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

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdc1) i(vmadp) i(vmadn) i(vmpol) i(vmreg1) i(vmreg2) i(vmtmr) i(vmon)
tran 1n 12u
let move_pct = 0
let settled_pct = 0
meas tran before_adp avg i(vmadp) from=1u to=2u
meas tran high_adp max i(vmadp) from=2u to=12u
meas tran low_adp min i(vmadp) from=2u to=12u
meas tran after_adp avg i(vmadp) from=6u to=7u
let move_pct = max(move_pct, 100 * max(high_adp - before_adp, before_adp - low_adp) / before_adp)
let settled_pct = max(settled_pct, 100 * abs(after_adp - before_adp) / before_adp)
meas tran before_adn avg i(vmadn) from=1u to=2u
meas tran high_adn max i(vmadn) from=2u to=12u
meas tran low_adn min i(vmadn) from=2u to=12u
meas tran after_adn avg i(vmadn) from=6u to=7u
let move_pct = max(move_pct, 100 * max(high_adn - before_adn, before_adn - low_adn) / before_adn)
let settled_pct = max(settled_pct, 100 * abs(after_adn - before_adn) / before_adn)
meas tran before_pol avg i(vmpol) from=1u to=2u
meas tran high_pol max i(vmpol) from=2u to=12u
meas tran low_pol min i(vmpol) from=2u to=12u
meas tran after_pol avg i(vmpol) from=6u to=7u
let move_pct = max(move_pct, 100 * max(high_pol - before_pol, before_pol - low_pol) / before_pol)
let settled_pct = max(settled_pct, 100 * abs(after_pol - before_pol) / before_pol)
meas tran before_reg1 avg i(vmreg1) from=1u to=2u
meas tran high_reg1 max i(vmreg1) from=2u to=12u
meas tran low_reg1 min i(vmreg1) from=2u to=12u
meas tran after_reg1 avg i(vmreg1) from=6u to=7u
let move_pct = max(move_pct, 100 * max(high_reg1 - before_reg1, before_reg1 - low_reg1) / before_reg1)
let settled_pct = max(settled_pct, 100 * abs(after_reg1 - before_reg1) / before_reg1)
meas tran before_reg2 avg i(vmreg2) from=1u to=2u
meas tran high_reg2 max i(vmreg2) from=2u to=12u
meas tran low_reg2 min i(vmreg2) from=2u to=12u
meas tran after_reg2 avg i(vmreg2) from=6u to=7u
let move_pct = max(move_pct, 100 * max(high_reg2 - before_reg2, before_reg2 - low_reg2) / before_reg2)
let settled_pct = max(settled_pct, 100 * abs(after_reg2 - before_reg2) / before_reg2)
meas tran before_tmr avg i(vmtmr) from=1u to=2u
meas tran high_tmr max i(vmtmr) from=2u to=12u
meas tran low_tmr min i(vmtmr) from=2u to=12u
meas tran after_tmr avg i(vmtmr) from=6u to=7u
let move_pct = max(move_pct, 100 * max(high_tmr - before_tmr, before_tmr - low_tmr) / before_tmr)
let settled_pct = max(settled_pct, 100 * abs(after_tmr - before_tmr) / before_tmr)
meas tran before_mon avg i(vmon) from=1u to=2u
meas tran high_mon max i(vmon) from=2u to=12u
meas tran low_mon min i(vmon) from=2u to=12u
meas tran after_mon avg i(vmon) from=6u to=7u
let move_pct = max(move_pct, 100 * max(high_mon - before_mon, before_mon - low_mon) / before_mon)
let settled_pct = max(settled_pct, 100 * abs(after_mon - before_mon) / before_mon)
let bias_step_pct = move_pct
echo "bias_step_pct = $&bias_step_pct"
echo "bias_line_pct = $&settled_pct"
.endc
.end
