.subckt pol_watch POL WATCH IB VDC2 GND SILENT

* RESET PULSE ON EACH FALLING POL EDGE
* Both switches conduct only from the fall of POL until pol_b has risen through the weak
* pull-up, so a pol held at either level leaves the hold node to its leak.
XMS top pol_b VDC2 VDC2 sg13_lv_pmos w=3u l=0.3u ; on while pol_b is low, its gate sets the pulse
XMC hold POL top VDC2 sg13_lv_pmos w=1u l=0.3u ; on while POL is low
XMIP pol_b POL VDC2 VDC2 sg13_lv_pmos w=0.15u l=1.5u ; weak pull-up
XMIN pol_b POL GND GND sg13_lv_nmos w=0.3u l=0.13u ; fast fall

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
