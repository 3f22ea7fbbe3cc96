.subckt adiode_p X VDC1 VDC2 GND IB ARM OUT

* BIAS
XMB IB IB GND GND sg13_hv_nmos w=4u l=1u ; IB near 0.8 V at 4 uA
XMR gate IB GND GND sg13_hv_nmos w=1u l=1u ; 1 uA replica leg
XMLA sense_on IB GND GND sg13_hv_nmos w=1.3u l=1u ; 1.3x the replica current sets the on threshold
XMLB sense_off IB GND GND sg13_hv_nmos w=2u l=1u ; 2x the replica current sets the off threshold

* REPLICA AND COMMON-GATE INPUTS
* The input devices sit in n-wells tied to X, the replica in one tied to VDC1, so all three
* see the same body bias when X is at VDC1.
XM2 gate gate VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; replica of XM1A and XM1B
XCG gate VDC1 cap_cmim w=8u l=8u ; holds the gate against coupling from X
XM1A sense_on gate X X sg13_hv_pmos w=2u l=0.4u ; subthreshold at 1 uA for gain
XM1B sense_off gate X X sg13_hv_pmos w=2u l=0.4u ; separate from XM1A for its own mismatch
Cw_on sense_on GND 2f ; wire estimate
Cw_off sense_off GND 2f ; wire estimate

* THRESHOLD BUFFERS
XMP1 on_b sense_on VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; small, sense is weak
XMN1 on_b sense_on GND GND sg13_hv_nmos w=0.3u l=0.45u ; small, sense is weak
XMP2 on on_b VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; minimum inverter
XMN2 on on_b GND GND sg13_hv_nmos w=0.5u l=0.45u ; minimum inverter
XMP3 off_b sense_off VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; small, sense is weak
XMN3 off_b sense_off GND GND sg13_hv_nmos w=0.3u l=0.45u ; small, sense is weak
XMP4 off off_b VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; minimum inverter
XMN4 off off_b GND GND sg13_hv_nmos w=0.5u l=0.45u ; minimum inverter

* OFF THRESHOLD ENABLE
* passed is set once X has crossed the off threshold and cleared when the on comparator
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
