.subckt bias_core VDC1 VDC2 GND TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IB_ADP IB_ADN IB_POL IB_REG1 IB_REG2 IB_TMR IMON IB_OK

* REFERENCE
XMP1 pgate pgate VDC1 VDC1 sg13_hv_pmos w=10u l=1u ; weak inversion at 0.5 uA, sets the PTAT slope
XMP2 ngate pgate rsource rsource sg13_hv_pmos w=80u l=1u ng=8 ; eight units of XMP1 for K = 8
XRREF VDC1 rsource GND rppd w=0.5u l=376u b=0 ; about 190 kOhm, sets 0.5 uA with K = 8
XMN1 pgate ngate GND GND sg13_hv_nmos w=12.5u l=10u ng=25 ; 25 fingers of the trim unit width
XMN2 ngate ngate GND GND sg13_hv_nmos w=12.5u l=10u ng=25 ; fingers match the 0.5 um trim units, so IMON is exactly twice its current at code 15

* START-UP
* XMSR, a copy of the reference sink, holds kick near GND once the loop runs. XMSK then has its
* gate below its source (ngate), so it adds no current at the operating point or after a VDC1 step.
XMSU kick VDC2 VDC1 VDC1 sg13_hv_pmos w=0.4u l=40u ; long channel limits the pull-up to about 0.2 uA
XMSR kick ngate GND GND sg13_hv_nmos w=4u l=2u ; sinks about twice the pull-up at the operating point
XMSK pgate kick ngate GND sg13_hv_nmos w=2u l=1u ; pulls pgate down and lifts ngate within 100 ns

* READY FLAG
* IB_OK sets a fifth of a master unit against two reference units, so it is high only while the
* master current is above about two fifths of its trimmed value. The reference runs from VDC1
* alone, so IB_OK also falls when VDC2 drops too low for the trim switches to carry the master
* current. The starved device drives IB_OK itself. With the kick switch on that side, the charge
* that the node between them held while kick was high lifted IB_OK past the shifter's threshold
* at once.
XOKP ok_supply kick VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; short, so it adds little to the starved leg
XOKM IB_OK master ok_supply VDC1 sg13_hv_pmos w=0.4u l=8u ; a fifth of a master unit, 60 nA over XOKN, so IB_OK passes half of VDC1 about 0.3 us after the bias currents settle at typical and slow_cold (bias_startup bench)
XOKN IB_OK ngate GND GND sg13_hv_nmos w=1u l=10u ; two reference units, 40 nA, against the master copy of XOKM

* TRIM UNITS
XMU_fixed dac_fixed ngate GND GND sg13_hv_nmos w=17.5u l=10u ng=35 ; 35 units of 20 nA, always on
XMSW_fixed master VDC2 dac_fixed GND sg13_hv_nmos w=17.5u l=0.5u ; 0.5u per unit keeps every unit at the same drain voltage
XMU_trim0 dac_trim0 ngate GND GND sg13_hv_nmos w=0.5u l=10u ng=1 ; one unit of 20 nA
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
XMNB casc ngate GND GND sg13_hv_nmos w=6.25u l=10u ; 12.5 reference units, 0.25 uA
XMPB casc casc VDC1 VDC1 sg13_hv_pmos w=0.4u l=10u ; weak diode sets the mirror drains about 0.6 V below VDC1
XCC casc VDC1 cap_cmim w=10u l=10u ; 150 fF holds the cascode gates to VDC1 through a 1 ns edge

* MASTER
* Every cascode sits in its own well tied to its source, so VDC1 edges do not reach its drain through the well junction.
XRM VDC1 msource GND rsil w=2u l=10u b=0 ; two source legs of the matched array
XPM mdrain master msource VDC1 sg13_hv_pmos w=4u l=8u ng=2 ; two 0.5 uA units, 1 mV sigma of threshold each
XPMC master casc mdrain mdrain sg13_hv_pmos w=4u l=1u ; 2 um per unit, short for headroom

* OUTPUTS
XRadp VDC1 adp_source GND rsil w=8u l=10u b=0 ; 8 source legs
XPadp adp_drain master adp_source VDC1 sg13_hv_pmos w=16u l=8u ng=8 ; 8 units of 0.5 uA
XPadpC IB_ADP casc adp_drain adp_drain sg13_hv_pmos w=16u l=1u ; 2 um per unit, as XPMC
XRadn VDC1 adn_source GND rsil w=8u l=10u b=0 ; 8 source legs
XPadn adn_drain master adn_source VDC1 sg13_hv_pmos w=16u l=8u ng=8 ; 8 units of 0.5 uA
XPadnC IB_ADN casc adn_drain adn_drain sg13_hv_pmos w=16u l=1u ; 2 um per unit, as XPMC
XRpol VDC1 pol_source GND rsil w=4u l=10u b=0 ; 4 source legs
XPpol pol_drain master pol_source VDC1 sg13_hv_pmos w=8u l=8u ng=4 ; 4 units of 0.5 uA
XPpolC IB_POL casc pol_drain pol_drain sg13_hv_pmos w=8u l=1u ; 2 um per unit, as XPMC
XRreg1 VDC1 reg1_source GND rsil w=1u l=10u b=0 ; one source leg
XPreg1 reg1_drain master reg1_source VDC1 sg13_hv_pmos w=2u l=8u ; one unit of 0.5 uA
XPreg1C IB_REG1 casc reg1_drain reg1_drain sg13_hv_pmos w=2u l=1u ; 2 um per unit, as XPMC
XRreg2 VDC1 reg2_source GND rsil w=1u l=10u b=0 ; one source leg
XPreg2 reg2_drain master reg2_source VDC1 sg13_hv_pmos w=2u l=8u ; one unit of 0.5 uA
XPreg2C IB_REG2 casc reg2_drain reg2_drain sg13_hv_pmos w=2u l=1u ; 2 um per unit, as XPMC
XRtmr VDC1 tmr_source GND rsil w=2u l=10u b=0 ; 2 source legs
XPtmr tmr_drain master tmr_source VDC1 sg13_hv_pmos w=4u l=8u ng=2 ; 2 units of 0.5 uA
XPtmrC IB_TMR casc tmr_drain tmr_drain sg13_hv_pmos w=4u l=1u ; 2 um per unit, as XPMC
XRmon VDC1 mon_source GND rsil w=2u l=10u b=0 ; 2 source legs
XPmon mon_drain master mon_source VDC1 sg13_hv_pmos w=4u l=8u ng=2 ; 2 units of 0.5 uA
XPmonC IMON casc mon_drain mon_drain sg13_hv_pmos w=4u l=1u ; 2 um per unit, as XPMC
.ends
