bias_core positive-feedback loop gain of the self-biased reference at its operating point
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../netlist/bias_core.sp

* SUPPLIES
V1 vdc1 0 {vdd}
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
VMON mon 0 1.0

* IB_OK LOAD
CLOK ok 0 20f
XLOKN ok_next ok 0 0 sg13_hv_nmos w=1u l=0.45u
XLOKP ok_next ok vdc1 vdc1 sg13_hv_pmos w=2u l=0.4u
VMADP adp adp_load 0
XLADP adp_load adp_load 0 0 sg13_hv_nmos w=4u l=1u
XLADN adn adn 0 0 sg13_hv_nmos w=4u l=1u
XLPOL pol pol 0 0 sg13_hv_nmos w=2u l=1u
XLREG1 reg1 reg1 0 0 sg13_hv_nmos w=0.5u l=1u
XLREG2 reg2 reg2 0 0 sg13_hv_nmos w=0.5u l=1u
XLTMR tmr tmr 0 0 sg13_hv_nmos w=1u l=1u

* LOOP PROBE
* A test current into the reference gate node (x1.ngate) adds to the current of the
* diode XMN2, so the diode current moves by i_test / (1 - T). IMON copies the diode
* current with the design ratio of 2 at code 15 (25 trim units per diode width,
* 50 units into two master units, two IMON units), which gives T = 1 - 2 i_test / i_mon.
ITEST 0 x1.ngate dc 0 ac 1n

.control
set num_threads=1
ac dec 1 1 10
let ratio = real(i(vmon)[0]) / 1e-9
let loop_gain = 1 - 2 / ratio
echo "loop_gain = $&loop_gain"
.endc
.end
