.subckt level_up IN OUT VDC1 VDC2 GND HOLD

* INPUT INVERTER
XMPI in_b IN VDC2 VDC2 sg13_lv_pmos w=0.6u l=0.13u ; 2x nmos width for equal edges
XMNI in_b IN GND GND sg13_lv_nmos w=0.3u l=0.13u ; minimum, sinks the set_b pull-down

* CROSS-COUPLED SHIFTER
* The pull-downs have their gates on VDC2 and are switched from their sources. Gate-switched,
* the in_b edge coupled set 0.5 V below GND while both sides of set were off.
XMN1 set_b VDC2 in_b GND sg13_hv_nmos w=2u l=0.45u ; 1.2 V of gate drive must overpower the pmos
XMN2 set VDC2 IN GND sg13_hv_nmos w=2u l=0.45u ; same as XMN1
XMP1 set_b set VDC1 VDC1 sg13_hv_pmos w=0.3u l=0.8u ; weak, keeps the latch ratio above 4
XMP2 set set_b VDC1 VDC1 sg13_hv_pmos w=0.3u l=0.8u ; same as XMP1

* OUTPUT GATE
* OUT = not set_b and not HOLD. HOLD is high on VDC1 while the bias does not report its currents
* up, so no arm reaches a driver whose comparator is unbiased, whatever the latch holds when VDC2
* is too low for its pull-downs.
* XMPH sits on VDC1, so the falling HOLD edge turns it on and drives the node between the pair to
* VDC1. Between XMPO and OUT, that node would float while both are off, and the edge would couple
* it below GND, beyond 3.6 V from VDC1.
XMPH hold_p HOLD VDC1 VDC1 sg13_hv_pmos w=4u l=0.4u ; twice XMPO, so the series pair slows the edge little
XMPO OUT set_b hold_p VDC1 sg13_hv_pmos w=2u l=0.4u ; 1 ns edge into 20 fF
XMNO OUT set_b GND GND sg13_hv_nmos w=1u l=0.45u ; 1 ns edge into 20 fF
XMNH OUT HOLD GND GND sg13_hv_nmos w=1u l=0.45u ; 3 V of gate drive holds OUT low
Cw_out OUT GND 5f ; wire estimate

.ends
