.subckt bias_core VDC1 VDC2 GND TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IB_ADP IB_ADN IB_POL IB_REG1 IB_REG2 IB_TMR IMON

* REFERENCE
XMP1 pgate pgate VDC1 VDC1 sg13_hv_pmos w=10u l=1u ; weak inversion at 0.5 uA, sets the PTAT slope
XMP2 ngate pgate rsource rsource sg13_hv_pmos w=80u l=1u ng=8 ; eight units of XMP1 for K = 8
XRREF VDC1 rsource GND rppd w=0.5u l=376u b=0 ; about 190 kOhm, sets 0.5 uA with K = 8
XMN1 pgate ngate GND GND sg13_hv_nmos w=12.5u l=10u ng=25 ; 25 fingers of the trim unit width
XMN2 ngate ngate GND GND sg13_hv_nmos w=12.5u l=10u ng=25 ; fingers match the 0.5 um trim units, so IMON is exactly twice its current at code 15
Cw_pgate pgate VDC1 20f ; wire estimate
XCP pgate VDC1 cap_cmim w=10u l=10u
Cw_ngate ngate GND 50f ; wire estimate

* START-UP
XMSU kick VDC2 VDC1 VDC1 sg13_hv_pmos w=0.4u l=40u
XMSR kick ngate GND GND sg13_hv_nmos w=2u l=2u
XMSK pgate kick ngate GND sg13_hv_nmos w=2u l=1u

* TRIM UNITS
XMU_fixed dac_fixed ngate GND GND sg13_hv_nmos w=17.5u l=10u ng=35 ; 35 units of 20 nA, always on
XMSW_fixed master VDC2 dac_fixed GND sg13_hv_nmos w=17.5u l=0.5u ; 0.5u per unit keeps every unit at the same drain voltage
XMU_trim0 dac_trim0 ngate GND GND sg13_hv_nmos w=0.5u l=10u ng=1 ; 1 units of 20 nA
XMSW_trim0 master TRIM0 dac_trim0 GND sg13_hv_nmos w=0.5u l=0.5u ; 0.5u per unit keeps every unit at the same drain voltage
XMU_trim1 dac_trim1 ngate GND GND sg13_hv_nmos w=1u l=10u ng=2 ; 2 units of 20 nA
XMSW_trim1 master TRIM1 dac_trim1 GND sg13_hv_nmos w=1u l=0.5u ; 0.5u per unit keeps every unit at the same drain voltage
XMU_trim2 dac_trim2 ngate GND GND sg13_hv_nmos w=2u l=10u ng=4 ; 4 units of 20 nA
XMSW_trim2 master TRIM2 dac_trim2 GND sg13_hv_nmos w=2u l=0.5u ; 0.5u per unit keeps every unit at the same drain voltage
XMU_trim3 dac_trim3 ngate GND GND sg13_hv_nmos w=4u l=10u ng=8 ; 8 units of 20 nA
XMSW_trim3 master TRIM3 dac_trim3 GND sg13_hv_nmos w=4u l=0.5u ; 0.5u per unit keeps every unit at the same drain voltage
XMU_trim4 dac_trim4 ngate GND GND sg13_hv_nmos w=8u l=10u ng=16 ; 16 units of 20 nA
XMSW_trim4 master TRIM4 dac_trim4 GND sg13_hv_nmos w=8u l=0.5u ; 0.5u per unit keeps every unit at the same drain voltage

* CASCODE BIAS
XMNB casc ngate GND GND sg13_hv_nmos w=6.25u l=10u ; 0.25 uA
XMPB casc casc VDC1 VDC1 sg13_hv_pmos w=0.4u l=10u ; weak diode sets the mirror drains about 0.4 V below VDC1
Cw_casc casc VDC1 20f ; wire estimate
XCC casc VDC1 cap_cmim w=10u l=10u

* MASTER
XRM VDC1 msource GND rsil w=2u l=10u b=0 ; two source legs of the matched array
XPM mdrain master msource VDC1 sg13_hv_pmos w=4u l=8u ng=2 ; two 0.5 uA units, 1 mV sigma of threshold each
XPMC master casc mdrain mdrain sg13_hv_pmos w=4u l=1u ; cascode, 2 units
Cw_master master VDC1 50f ; wire estimate
XCM master VDC1 cap_cmim w=10u l=10u

* OUTPUTS
XRadp VDC1 adp_source GND rsil w=8u l=10u b=0 ; 8 source legs
XPadp adp_drain master adp_source VDC1 sg13_hv_pmos w=16u l=8u ng=8 ; 8 units of 0.5 uA
XPadpC IB_ADP casc adp_drain adp_drain sg13_hv_pmos w=16u l=1u
XRadn VDC1 adn_source GND rsil w=8u l=10u b=0 ; 8 source legs
XPadn adn_drain master adn_source VDC1 sg13_hv_pmos w=16u l=8u ng=8 ; 8 units of 0.5 uA
XPadnC IB_ADN casc adn_drain adn_drain sg13_hv_pmos w=16u l=1u
XRpol VDC1 pol_source GND rsil w=4u l=10u b=0 ; 4 source legs
XPpol pol_drain master pol_source VDC1 sg13_hv_pmos w=8u l=8u ng=4 ; 4 units of 0.5 uA
XPpolC IB_POL casc pol_drain pol_drain sg13_hv_pmos w=8u l=1u
XRreg1 VDC1 reg1_source GND rsil w=1u l=10u b=0 ; one source leg
XPreg1 reg1_drain master reg1_source VDC1 sg13_hv_pmos w=2u l=8u ; one unit of 0.5 uA
XPreg1C IB_REG1 casc reg1_drain reg1_drain sg13_hv_pmos w=2u l=1u
XRreg2 VDC1 reg2_source GND rsil w=1u l=10u b=0 ; one source leg
XPreg2 reg2_drain master reg2_source VDC1 sg13_hv_pmos w=2u l=8u ; one unit of 0.5 uA
XPreg2C IB_REG2 casc reg2_drain reg2_drain sg13_hv_pmos w=2u l=1u
XRtmr VDC1 tmr_source GND rsil w=2u l=10u b=0 ; 2 source legs
XPtmr tmr_drain master tmr_source VDC1 sg13_hv_pmos w=4u l=8u ng=2 ; 2 units of 0.5 uA
XPtmrC IB_TMR casc tmr_drain tmr_drain sg13_hv_pmos w=4u l=1u
XRmon VDC1 mon_source GND rsil w=2u l=10u b=0 ; 2 source legs
XPmon mon_drain master mon_source VDC1 sg13_hv_pmos w=4u l=8u ng=2 ; 2 units of 0.5 uA
XPmonC IMON casc mon_drain mon_drain sg13_hv_pmos w=4u l=1u
.ends
