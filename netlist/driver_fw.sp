.subckt driver_fw IN ARM SET OUT VDC1 VDC2 VMIN GND

* LATCH
* QB = not (SET or ARM and (IN or Q)), so an IN edge sets Q only while ARM is high and Q holds until both ARM and SET are low.
* ARM sits at the bottom, so pol edges while disarmed move N1 near VDC1, not below GND.
XNL1 QB SET GND GND sg13_hv_nmos w=4u l=0.45u ; forced set
XNL3 QB IN N1 GND sg13_hv_nmos w=8u l=0.45u ; series with ARM on the fast path
XNL4 QB Q N1 GND sg13_hv_nmos w=2u l=0.45u ; hold
XNL2 N1 ARM GND GND sg13_hv_nmos w=8u l=0.45u ; series with IN on the fast path
XPL1 P1 SET VDC1 VDC1 sg13_hv_pmos w=8u l=0.4u ; reset path, not timed
XPL2 QB ARM P1 VDC1 sg13_hv_pmos w=8u l=0.4u ; reset path, not timed
XPL3 P2 IN P1 VDC1 sg13_hv_pmos w=2u l=0.4u ; weak so the set edge is fast
XPL4 QB Q P2 VDC1 sg13_hv_pmos w=2u l=0.4u ; weak so the set edge is fast

* BUFFER
XNB1 Q QB GND GND sg13_hv_nmos w=8u l=0.45u ; fanout of 6
XPB1 Q QB VDC1 VDC1 sg13_hv_pmos w=16u l=0.4u ; fanout of 6
XNB2 OFF Q GND GND sg13_hv_nmos w=50u l=0.45u ; fanout of 6 into the output stage
XPB2 OFF Q VDC1 VDC1 sg13_hv_pmos w=100u l=0.4u ; fanout of 6 into the output stage

* GATE LIMIT FOR THE PULL-DOWN
* The pass device stops GDN about one threshold below VDC1, so the pull-down keeps Vgs under 3.6 V while VMIN is at -0.8 V.
XNP OFF VDC1 GDN GND sg13_hv_nmos w=60u l=0.45u ; charges the pull-down gate within 0.5 ns

* OUTPUT
* XNO2 shares the VMIN well. Its drain is high only while the switch conducts, and VMIN is then at GND.
XPO1 PM OFF VDC1 VDC1 sg13_hv_pmos w=300u l=0.4u ng=10 ; 10 pF of GFW within 2 ns
XPO2 OUT VDC2 PM PM sg13_hv_pmos w=600u l=0.4u ng=20 ; cascode on VDC2, own n-well so its body never reaches VMIN
XNH VDC1 VDC2 PM GND sg13_hv_nmos w=1u l=1u ; holds PM near VDC2 - Vth while the pull-up is off, else leakage lets it fall below GND when cold
XNO2 OUT VDC2 NM VMIN sg13_hv_nmos w=400u l=0.45u ng=20 ; cascode on VDC2, wide because its Vgs is only VDC2
XNO1 NM GDN VMIN VMIN sg13_hv_nmos w=200u l=0.45u ng=10 ; pull-down to VMIN, opening is not timed
XISO VMIN VDC1 GND isolbox w=30u l=30u ; isolated p-well of the VMIN devices

Cw_out OUT GND 100f ; wire estimate to the FW gate
.ends
