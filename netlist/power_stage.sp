.subckt power_stage AC VDC1 VDC2 GND GPA GN GFW X VMAX VMIN

* MP SWITCH
XMPA X GPA VDC1 VMAX sg13_hv_pmos w=1200u l=0.4u ng=120 ; 4.2 Ohm, where conduction loss meets gate energy in an S2 cycle
XMPB AC VDC2 X X sg13_hv_pmos w=5000u l=0.4u ng=500 ; 1.4 Ohm, fixed gate so width costs only AC capacitance

* The n-well of MPB is tied to X, which is its source while AC is low and stays within I R_on of AC while MP conducts.

* MN CLAMP
XMN AC GN GND VMIN sg13_hv_nmos w=600u l=0.45u ng=60 ; 2.4 Ohm, where conduction loss meets gate energy in an S3 cycle
XISO_MN VMIN VDC1 GND isolbox w=30u l=30u ; isolated p-well of MN and the VMIN selector

* FREEWHEEL SWITCH
XFW AC GFW VDC2 VMIN sg13_hv_nmos w=8000u l=0.45u ng=800 ; 0.4 Ohm at Vgs 1.8 V with 1.2 V of body bias
XISO_FW VMIN VDC1 GND isolbox w=100u l=100u ; isolated p-well of FW

* VMAX SELECTOR
XSA VMAX VDC1 X VMAX sg13_hv_pmos w=40u l=0.4u ng=4 ; passes X when X exceeds VDC1
XSB VMAX X VDC1 VMAX sg13_hv_pmos w=40u l=0.4u ng=4 ; passes VDC1 when X is low
XCMAX VMAX GND cap_cmim w=200u l=200u ; 60 pF reservoir, so that charging GPA after a window sags VMAX by about 0.1 V and leaves MPA off while X is near VDC1

* VMIN SELECTOR
XSC VMIN GND AC VMIN sg13_hv_nmos w=200u l=0.45u ng=20 ; passes AC below GND, wide because its drive is only -AC
XSD VMIN AC GND VMIN sg13_hv_nmos w=200u l=0.45u ng=20 ; passes GND while AC is high

* VMIN HOLD
* Neither selector conducts while AC is within a threshold of GND, so a long device gives VMIN
* its DC level there.
XSH VMIN VDC2 GND VMIN sg13_hv_nmos w=0.3u l=40u ; about 2 MOhm near GND, 0.65 uA with AC at -0.8 V at every corner

* WIRING
Cw_ac AC GND 2p ; wire estimate
Cw_x X GND 0.5p ; wire estimate
Cw_vmax VMAX GND 0.3p ; wire estimate
Cw_vmin VMIN GND 0.5p ; wire estimate

.ends
