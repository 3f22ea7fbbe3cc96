.subckt pol_comp AC VDC2 VDC1 GND IB OUT

* BIAS
XMB IB IB GND GND sg13_hv_nmos w=2u l=1u ; IB near 0.75 V at 2 uA
XMM pgate IB GND GND sg13_hv_nmos w=2u l=1u ; full bias into the pmos mirror
XMPD pgate pgate VDC1 VDC1 sg13_hv_pmos w=2u l=1u ; pmos mirror reference
XMPR gate pgate VDC1 VDC1 sg13_hv_pmos w=4u l=1u ; 4 uA into the replica
XMPL sense pgate VDC1 VDC1 sg13_hv_pmos w=4u l=1u ; 4 uA load, equal to the replica for zero offset

* REPLICA
* Both common-gate devices sit in isolated p-wells tied to their own sources, so neither
* sees body effect and the threshold lands on VDC2.
XM2 gate gate VDC2 VDC2 sg13_hv_nmos w=2u l=0.45u ; replica of XM1
XISO2 VDC2 VDC1 GND isolbox w=3u l=3u ; minimum well for XM2 and the VDC2 inverters
XCG gate VDC2 cap_cmim w=8u l=8u ; holds the gate against coupling from AC

* COMMON-GATE INPUT
XM1 drain gate AC AC sg13_hv_nmos w=2u l=0.45u ; subthreshold at 1 uA for gain
XISO1 AC VDC1 GND isolbox w=3u l=3u ; minimum well for XM1
XMC sense GND drain sense sg13_hv_pmos w=0.5u l=0.4u ; keeps sense above 0.9 V while AC is at -0.8 V
Cw_sense sense GND 2f ; wire estimate

* OUTPUT
* Sense never falls below AC (and 0.9 V), so the first two inverters pull down to VDC2 and
* a cross-coupled stage restores the GND to VDC1 swing without static current.
XMPA s1 sense VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; small, sense is weak
XMNA s1 sense VDC2 VDC2 sg13_hv_nmos w=0.5u l=0.45u ; in the VDC2 well with XM2
XMPB s2 s1 VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; minimum inverter
XMNB s2 s1 VDC2 VDC2 sg13_hv_nmos w=0.5u l=0.45u ; in the VDC2 well with XM2
XMPC o1 s1 VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; must overpower XMNC
XMPE o2 s2 VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; must overpower XMNE
XMNC o1 o2 GND GND sg13_hv_nmos w=0.3u l=1u ; weak latch
XMNE o2 o1 GND GND sg13_hv_nmos w=0.3u l=1u ; weak latch
Cw_o1 o1 GND 2f ; wire estimate
Cw_o2 o2 GND 2f ; wire estimate
XMP2 OUT o2 VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; 1 ns edge into 20 fF
XMN2 OUT o2 GND GND sg13_hv_nmos w=1u l=0.45u ; 1 ns edge into 20 fF
Cw_out OUT GND 5f ; wire estimate

.ends
