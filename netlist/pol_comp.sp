.subckt pol_comp AC VDC2 VDC1 GND IB OUT VMAX

* BIAS
XMB IB IB GND GND sg13_hv_nmos w=2u l=1u ; IB near 0.75 V at 2 uA
XMM pgate IB GND GND sg13_hv_nmos w=1u l=1u ; half of IB into the pmos mirror
XMPD pgate pgate VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.5u ; mirror reference at 1 uA
XMPR gate pgate VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.5u ; 1 uA into the replica
XMPL sense pgate VDC1 VDC1 sg13_hv_pmos w=2u l=0.5u ; 4 uA load, short and narrow for a small sense node

* REPLICA
* Both common-gate devices sit in isolated p-wells tied to their own sources, so neither
* sees body effect and the threshold lands near VDC2.
XM2 gate gate VDC2 VDC2 sg13_hv_nmos w=0.6u l=0.45u ; 20% wider than a quarter of XM1, so the rising and falling delays match
XISO2 VDC2 VDC1 GND isolbox w=3u l=3u ; minimum well for XM2 and the VDC2 inverters
XCG gate VDC2 cap_cmim w=8u l=8u ; holds the gate against coupling from AC

* COMMON-GATE INPUT
* The input p-well follows AC, which overshoots VDC1 in S2, so its n-well sits on VMAX, the
* higher of VDC1 and X, and never on VDC1.
XM1 drain gate AC AC sg13_hv_nmos w=2u l=0.45u ; 3.3 times XM2 at four times its current
XISO1 AC VMAX GND isolbox w=3u l=3u ; minimum well for XM1
XMC sense GND drain sense sg13_hv_pmos w=0.5u l=0.4u ; keeps sense above 0.9 V while AC is at -0.8 V
Cw_sense sense GND 2f ; wire estimate

* INVERTERS ON VDC2
XMPA s1 sense VDC1 VDC1 sg13_hv_pmos w=0.3u l=0.4u ; small, sense is weak
XMNA s1 sense VDC2 VDC2 sg13_hv_nmos w=0.6u l=0.45u ; in the VDC2 well with XM2
XMPB s2 s1 VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; minimum inverter
XMNB s2 s1 VDC2 VDC2 sg13_hv_nmos w=0.5u l=0.45u ; in the VDC2 well with XM2

* RESTORING LATCH
* Each side is a NAND of its VDC2-level input and the other side. The input's series NMOS
* sits on top, where an input at VDC2 leaves it almost off, so the set PMOS with its 1.73 V
* of gate drive at slow_cold never fights a fully driven pull-down. The keepers hold a high
* side against the other input edge, which would otherwise couple it past VDC1.
XMPC o1 s1 VDC1 VDC1 sg13_hv_pmos w=1.4u l=0.4u ; set, fast against the weak series pull-down
XMKC o1 o2 VDC1 VDC1 sg13_hv_pmos w=0.6u l=0.4u ; keeper, holds a high side within 75 mV of VDC1
XMSC o1 s1 n1 GND sg13_hv_nmos w=0.5u l=0.45u ; series, weak while s1 is at VDC2
XMNC n1 o2 GND GND sg13_hv_nmos w=0.5u l=0.45u ; pull-down once o2 is up
XMPE o2 s2 VDC1 VDC1 sg13_hv_pmos w=1.4u l=0.4u ; set, fast against the weak series pull-down
XMKE o2 o1 VDC1 VDC1 sg13_hv_pmos w=0.6u l=0.4u ; keeper, holds a high side within 75 mV of VDC1
XMSE o2 s2 n2 GND sg13_hv_nmos w=0.5u l=0.45u ; series, weak while s2 is at VDC2
XMNE n2 o1 GND GND sg13_hv_nmos w=0.5u l=0.45u ; pull-down once o1 is up
Cw_o1 o1 GND 2f ; wire estimate
Cw_o2 o2 GND 2f ; wire estimate

* OUTPUT
XMP2 OUT o2 VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; 0.3 ns edge into the 60 fF of pol
XMN2 OUT o2 GND GND sg13_hv_nmos w=1u l=0.45u ; 0.3 ns edge into the 60 fF of pol
Cw_out OUT GND 5f ; wire estimate

.ends
