.subckt adiode_n AC GND VDC1 VDC2 VMIN IB ARM OUT

* BIAS AND REPLICA
* The bias diode is also the replica of the input, so the gate needs no leg of its own.
XMB IB IB GND GND sg13_hv_nmos w=4u l=0.45u ; replica of XM1, IB near 0.6 V at 4 uA
XCG IB GND cap_cmim w=8u l=8u ; holds the gate against coupling from AC

* COMMON-GATE INPUT
* The cascode gate sits on GND, not VDC2, because sense must stay above 1.5 V. Its n-well is
* on its source, so no device of the input path spans AC at -0.8 V to VDC1.
XM1 drain IB AC well sg13_hv_nmos w=4u l=0.45u ; weak inversion for gain
XISO well VDC1 GND isolbox w=6u l=3u ; well of XM1 alone
XMC drain GND cascode cascode sg13_hv_pmos w=1u l=0.4u ; small, it only has to block
XSW cascode arm_b sense VDC1 sg13_hv_pmos w=2u l=0.4u ; opens the input path while disarmed
XK cascode IB GND GND sg13_hv_nmos w=0.5u l=0.45u ; 1 uA keeps sense near its trip level
XS sense sense VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; current input
Cw_sense sense GND 3f ; wire estimate
Cw_cascode cascode GND 2f ; wire estimate

* INPUT WELL
* The input has a well of its own, held at GND while armed, so that it sees the replica's body
* bias at the trip levels. On VMIN it saw the charge of MN's gate and the coupling of the power
* devices, which moved both thresholds by tens of mV and reopened OUT after a release.
XWH well ARM GND well sg13_hv_nmos w=0.3u l=4u ; long, it only holds the well against AC coupling
XWC well GND AC well sg13_hv_nmos w=2u l=0.45u ; passes AC below GND while disarmed in S2
XWD well AC GND well sg13_hv_nmos w=1u l=0.45u ; passes GND while AC is high

* ARM
XIA arm_b ARM VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; minimum inverter, ARM is slow
XIB arm_b ARM GND GND sg13_hv_nmos w=0.5u l=0.45u ; minimum inverter, ARM is slow

* CURRENT COMPARISON
* The on comparison carries a second load that its own output removes, so it snaps over.
* The off load sets the release level, below the trip level to cover the release delay.
XPA on_raw sense VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; copy of the input current
XNA on_raw IB GND GND sg13_hv_nmos w=6.6u l=0.45u ; release level
XNA2 hold IB GND GND sg13_hv_nmos w=0.85u l=0.45u ; trips 5 mV below GND
XHA on_raw on_b hold GND sg13_hv_nmos w=1u l=0.45u ; hysteresis switch
XPB off_raw sense VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; copy of the input current
XNB off_raw IB GND GND sg13_hv_nmos w=10.1u l=0.45u ; off threshold near GND - 20 mV
Cw_on_raw on_raw GND 3f ; wire estimate
Cw_off_raw off_raw GND 3f ; wire estimate

* THRESHOLD INVERTERS
XI1P on_b on_raw VDC1 VDC1 sg13_hv_pmos w=0.3u l=1u ; trips low, on_raw rises on the fast edge
XI1N on_b on_raw GND GND sg13_hv_nmos w=2u l=0.45u ; trips low, on_raw rises on the fast edge
XI2P off_b off_raw VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; trips high, off_raw falls on the release
XI2N off_b off_raw GND GND sg13_hv_nmos w=0.3u l=1u ; trips high, off_raw falls on the release
Cw_on_b on_b GND 2f ; wire estimate

* REARM
* Half a copy of the input current against twice XK. rearm_raw falls slowly once AC has risen
* well above GND, so an inverter squares it up before it clears the latch. The branch adds about
* 0.7 uA while armed.
XPR rearm_raw sense VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; half copy of the input current
XNL rearm_raw IB GND GND sg13_hv_nmos w=1u l=0.45u ; twice XK
XRP rearm rearm_raw VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; minimum, the clear is not timed
XRN rearm rearm_raw GND GND sg13_hv_nmos w=0.5u l=0.45u ; minimum, the clear is not timed
Cw_rearm_raw rearm_raw GND 2f ; wire estimate

* WINDOW LATCH
* done is set once AC has gone below the off threshold, so that OUT falls with off, and it holds
* until the rearm. A trough that lingers below GND after the release therefore cannot start a
* second window in the same half-cycle.
XDP1 done off_b VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; sets done within 1 ns against XDN
XDP2 done done_b VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; minimum, holds done high
XDN done done_b GND GND sg13_hv_nmos w=0.3u l=2u ; weak, holds done low between windows
XDC done rearm GND GND sg13_hv_nmos w=1u l=0.45u ; clears done against XDP2
XEP done_b done VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; minimum inverter
XEN done_b done GND GND sg13_hv_nmos w=0.5u l=0.45u ; minimum inverter
Cw_done done GND 2f ; wire estimate

* OUTPUT
* OUT = on and (off or not done)
XN1 OUT on_b GND GND sg13_hv_nmos w=1u l=0.45u ; end of window, not timed
XN2 OUT off_b n2 GND sg13_hv_nmos w=2u l=0.45u ; fast release
XN3 n2 done GND GND sg13_hv_nmos w=2u l=0.45u ; fast release
XP1 p1 on_b VDC1 VDC1 sg13_hv_pmos w=4u l=0.4u ; two in series, 0.5 ns edge into 25 fF
XP2 OUT off_b p1 VDC1 sg13_hv_pmos w=2u l=0.4u ; parallel to XP3, half width is enough
XP3 OUT done p1 VDC1 sg13_hv_pmos w=4u l=0.4u ; two in series, 0.5 ns edge into 25 fF
Cw_out OUT GND 5f ; wire estimate

.ends
