.subckt driver_n IN ARM OUT VDC1 VDC2 VMIN GND

* GATE
XNA1 NB IN S1 GND sg13_hv_nmos w=4u l=0.45u ; series pair, 2x width
XNA2 S1 ARM GND GND sg13_hv_nmos w=4u l=0.45u ; series pair, 2x width
XKS S1 ARM VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; holds S1 while disarmed, else the ARM edge pulls it below GND
XPA1 NB IN VDC1 VDC1 sg13_hv_pmos w=4u l=0.4u ; small input load
XPA2 NB ARM VDC1 VDC1 sg13_hv_pmos w=4u l=0.4u ; small input load

* BUFFER
XNB1 ON NB GND GND sg13_hv_nmos w=6u l=0.45u ; fanout of 5
XPB1 ON NB VDC1 VDC1 sg13_hv_pmos w=12u l=0.4u ; fanout of 5
XNB2 OFF ON GND GND sg13_hv_nmos w=30u l=0.45u ; fanout of 5 into the output stage
XPB2 OFF ON VDC1 VDC1 sg13_hv_pmos w=60u l=0.4u ; fanout of 5 into the output stage

* GATE LIMIT FOR THE PULL-DOWN
* The pass device stops GDN about one threshold below VDC1, so the pull-down keeps Vgs under 3.6 V while VMIN is at -0.8 V.
XNP OFF VDC1 GDN GND sg13_hv_nmos w=40u l=0.45u ; charges the pull-down gate within 0.3 ns

* OUTPUT
* XNO2 shares the VMIN well. Its drain is high only while the switch conducts, and VMIN is then at GND.
XPO1 PM OFF VDC1 VDC1 sg13_hv_pmos w=80u l=0.4u ; MN turn-on within 2 ns into 1.2 pF
XPO2 OUT VDC2 PM PM sg13_hv_pmos w=160u l=0.4u ; cascode on VDC2, own n-well so its body never reaches VMIN
XNH VDC1 VDC2 PM GND sg13_hv_nmos w=1u l=1u ; holds PM near VDC2 - Vth while the pull-up is off, else leakage lets it fall below GND when cold
XNO2 OUT VDC2 NM VMIN sg13_hv_nmos w=240u l=0.45u ; cascode on VDC2, wide because its Vgs is only VDC2
XNO1 NM GDN VMIN VMIN sg13_hv_nmos w=120u l=0.45u ; pull-down to VMIN
XISO VMIN VDC1 GND isolbox w=20u l=20u ; isolated p-well of the VMIN devices

Cw_out OUT GND 50f ; wire estimate to the MN gate
.ends
