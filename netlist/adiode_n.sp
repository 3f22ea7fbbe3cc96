.subckt adiode_n AC GND VDC1 VDC2 VMIN IB ARM OUT

* BIAS
XMB IB IB GND GND sg13_hv_nmos w=4u l=1u ; IB near 0.8 V at 4 uA
XMM pgate IB GND GND sg13_hv_nmos w=1u l=1u ; 1 uA into the pmos mirror
XMPD pgate pgate VDC1 VDC1 sg13_hv_pmos w=2u l=1u ; pmos mirror reference
XMPR gate pgate VDC1 VDC1 sg13_hv_pmos w=2u l=1u ; 1 uA into the replica
XMLA sense_on pgate VDC1 VDC1 sg13_hv_pmos w=3.7u l=1u ; wider than the replica, whose mirror runs at a larger Vds, sets the on threshold
XMLB sense_off pgate VDC1 VDC1 sg13_hv_pmos w=5.2u l=1u ; sets the off threshold, as for XMLA

* REPLICA AND COMMON-GATE INPUTS
XM2 gate gate GND GND sg13_hv_nmos w=2u l=0.45u ; replica of XM1A and XM1B
XCG gate GND cap_cmim w=8u l=8u ; holds the gate against coupling from AC
XM1A drain_on gate AC VMIN sg13_hv_nmos w=2u l=0.45u ; subthreshold at 1 uA for gain
XM1B drain_off gate AC VMIN sg13_hv_nmos w=2u l=0.45u ; separate from XM1A for its own mismatch
XISO VMIN VDC1 GND isolbox w=6u l=3u

* CASCODES
* The cascode gates sit on GND and their n-wells on their sources, so the loads never see
* AC at -0.8 V and sense stays above about 0.9 V.
XMCA sense_on GND drain_on sense_on sg13_hv_pmos w=0.5u l=0.4u ; small, light sense node
XMCB sense_off GND drain_off sense_off sg13_hv_pmos w=0.5u l=0.4u ; small, light sense node
Cw_on sense_on GND 2f ; wire estimate
Cw_off sense_off GND 2f ; wire estimate

* THRESHOLD BUFFERS
* The first inverters pull down to VDC2 and a cross-coupled stage restores the GND to VDC1
* swing, because sense does not fall below 0.9 V.
XMPA on_a sense_on VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; small, sense is weak
XMNA on_a sense_on VDC2 VDC2 sg13_hv_nmos w=0.5u l=0.45u ; in the VDC2 well
XMPB on_c on_a VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; minimum inverter
XMNB on_c on_a VDC2 VDC2 sg13_hv_nmos w=0.5u l=0.45u ; in the VDC2 well
XMPC on_b on_a VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; must overpower XMNC
XMPD2 on on_c VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; must overpower XMND
XMNC on_b on GND GND sg13_hv_nmos w=0.3u l=1u ; weak latch
XMND on on_b GND GND sg13_hv_nmos w=0.3u l=1u ; weak latch
XMPE off_a sense_off VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; small, sense is weak
XMNE off_a sense_off VDC2 VDC2 sg13_hv_nmos w=0.5u l=0.45u ; in the VDC2 well
XMPF off_c off_a VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; minimum inverter
XMNF off_c off_a VDC2 VDC2 sg13_hv_nmos w=0.5u l=0.45u ; in the VDC2 well
XMPG off_b off_a VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; must overpower XMNG
XMPH off off_c VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; must overpower XMNH
XMNG off_b off GND GND sg13_hv_nmos w=0.3u l=1u ; weak latch
XMNH off off_b GND GND sg13_hv_nmos w=0.3u l=1u ; weak latch
XISO2 VDC2 VDC1 GND isolbox w=3u l=3u

* OFF THRESHOLD ENABLE
* passed is set once AC has crossed the off threshold and cleared when the on comparator
* falls or ARM is low. OUT = on & ARM & !(passed & !off).
XMP5 clear on VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; nand of on and ARM
XMP6 clear ARM VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; nand of on and ARM
XMN5 clear on n5 GND sg13_hv_nmos w=1u l=0.45u ; nand of on and ARM
XMN6 n5 ARM GND GND sg13_hv_nmos w=1u l=0.45u ; nand of on and ARM
XMP7 n7 clear VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; nor for passed
XMP8 passed passed_b n7 VDC1 sg13_hv_pmos w=2u l=0.4u ; nor for passed
XMN7 passed clear GND GND sg13_hv_nmos w=0.5u l=0.45u ; nor for passed
XMN8 passed passed_b GND GND sg13_hv_nmos w=0.5u l=0.45u ; nor for passed
XMP9 n9 off VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; nor for passed_b
XMP10 passed_b passed n9 VDC1 sg13_hv_pmos w=2u l=0.4u ; nor for passed_b
XMN9 passed_b off GND GND sg13_hv_nmos w=0.5u l=0.45u ; nor for passed_b
XMN10 passed_b passed GND GND sg13_hv_nmos w=0.5u l=0.45u ; nor for passed_b
XMP11 keep passed VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; nand of passed and off_b
XMP12 keep off_b VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; nand of passed and off_b
XMN11 keep passed n11 GND sg13_hv_nmos w=1u l=0.45u ; nand of passed and off_b
XMN12 n11 off_b GND GND sg13_hv_nmos w=1u l=0.45u ; nand of passed and off_b

* OUTPUT
XMP13 out_b on VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; nand3 of on, ARM and keep
XMP14 out_b ARM VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; nand3 of on, ARM and keep
XMP15 out_b keep VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; nand3 of on, ARM and keep
XMN13 out_b on n13 GND sg13_hv_nmos w=1.5u l=0.45u ; nand3 of on, ARM and keep
XMN14 n13 ARM n14 GND sg13_hv_nmos w=1.5u l=0.45u ; nand3 of on, ARM and keep
XMN15 n14 keep GND GND sg13_hv_nmos w=1.5u l=0.45u ; nand3 of on, ARM and keep
XMP16 OUT out_b VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; 1 ns edge into 20 fF
XMN16 OUT out_b GND GND sg13_hv_nmos w=1u l=0.45u ; 1 ns edge into 20 fF
Cw_out OUT GND 5f ; wire estimate

.ends
