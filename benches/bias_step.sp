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
tran 1n 12u

* MOVE OF EVERY OUTPUT
* The whole window includes the junction displacement current during each 1 ns edge. The
* after-edge windows start 10 ns after each edge and show the move of the mirrored current.
let move_pct = 0
let after_edge_pct = 0
let settled_pct = 0
foreach meter vmadp vmadn vmpol vmreg1 vmreg2 vmtmr vmon
  meas tran before avg i($meter) from=1u to=2u
  meas tran high max i($meter) from=2u to=12u
  meas tran low min i($meter) from=2u to=12u
  meas tran high_up max i($meter) from=2.01u to=6.99u
  meas tran low_up min i($meter) from=2.01u to=6.99u
  meas tran high_down max i($meter) from=7.01u to=12u
  meas tran low_down min i($meter) from=7.01u to=12u
  meas tran after avg i($meter) from=6u to=7u
  let move_pct = max(move_pct, 100 * max(high - before, before - low) / before)
  let after_edge_pct = max(after_edge_pct, 100 * max(high_up - before, before - low_up) / before)
  let after_edge_pct = max(after_edge_pct, 100 * max(high_down - before, before - low_down) / before)
  let settled_pct = max(settled_pct, 100 * abs(after - before) / before)
end
meas tran ok_min_v min v(ok) from=2u to=12u
let bias_step_pct = move_pct
echo "bias_step_pct = $&bias_step_pct"
echo "bias_step_after_edge_pct = $&after_edge_pct"
echo "bias_line_pct = $&settled_pct"
echo "ib_ok_min_v = $&ok_min_v"
.endc
.end
