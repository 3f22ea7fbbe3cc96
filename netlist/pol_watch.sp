.subckt pol_watch POL WATCH IB VDC2 GND SILENT

* RESET PULSE ON EACH POL EDGE
* On a falling edge, XMS and XMC conduct from the fall of POL until pol_b has risen through its
* weak pull-up. On a rising edge, XMS2 and XMC2 conduct from the fall of pol_b until pol_d has
* risen through its own. A pol held at either level leaves the hold node to its leak, and the
* node droops for at most the longer half period between resets instead of a whole period.
XMS top pol_b VDC2 VDC2 sg13_lv_pmos w=3u l=0.3u ; on while pol_b is low, its gate sets the pulse
XMC hold POL top VDC2 sg13_lv_pmos w=1u l=0.3u ; on while POL is low
XMIP pol_b POL VDC2 VDC2 sg13_lv_pmos w=0.15u l=1.5u ; weak pull-up
XMIN pol_b POL GND GND sg13_lv_nmos w=0.3u l=0.13u ; fast fall
XMS2 top2 pol_d VDC2 VDC2 sg13_lv_pmos w=2u l=0.13u ; short gate, since every fF on pol_d and pol_b costs 8 nA at the carrier rate; its gate, about 3.6 fF, holds pol_d against the kick of pol_b
XMC2 hold pol_b top2 VDC2 sg13_lv_pmos w=1u l=0.13u ; short gate, matched to XMS2
XMDP pol_d pol_b VDC2 VDC2 sg13_lv_pmos w=0.15u l=2.5u ; weak pull-up, sets the pulse into the small gate of XMS2
XMDN pol_d pol_b GND GND sg13_lv_nmos w=0.15u l=0.13u ; minimum, falls once pol_b has risen
Cw_pol_d pol_d GND 1f ; wire estimate

* HOLD
XMW hold WATCH VDC2 VDC2 sg13_lv_pmos w=0.5u l=0.5u ; holds the node at VDC2 while WATCH is low
XML hold IB GND GND sg13_hv_nmos w=0.3u l=9u ; about 50 nA from the 1 uA bias
XCH hold GND cap_cmim w=4.3u l=4.3u ; sets the detection time with the leak

* DETECTOR
XMOP SILENT hold VDC2 VDC2 sg13_lv_pmos w=0.5u l=0.13u ; drives the controller input
XMON SILENT hold GND GND sg13_lv_nmos w=0.3u l=0.13u ; drives the controller input
XMF hold SILENT GND GND sg13_lv_nmos w=0.15u l=4u ; weak feedback snaps the slow ramp, and a reset pulse overrides it
Cw_silent SILENT GND 5f ; wire estimate

.ends
