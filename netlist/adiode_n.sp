.subckt adiode_n AC GND VDC1 VDC2 VMIN IB ARM OUT

* BIAS AND REPLICA
* The bias diode is also the replica of the input, so the gate needs no leg of its own.
XMB IB IB GND GND sg13_hv_nmos w=4u l=0.45u ; replica of XM1, IB near 0.6 V at 4 uA
XCG IB GND cap_cmim w=8u l=8u ; holds the gate against coupling from AC

* COMMON-GATE INPUT
* The cascode gate sits on GND, not VDC2, because sense must stay above 1.5 V. Its n-well is
* on its source, so no device of the input path spans AC at -0.8 V to VDC1.
XM1 drain IB AC VMIN sg13_hv_nmos w=4u l=0.45u ; weak inversion for gain
XISO VMIN VDC1 GND isolbox w=6u l=3u ; well of XM1 alone
XMC drain GND cascode cascode sg13_hv_pmos w=1u l=0.4u ; small, it only has to block
XSW cascode arm_b sense VDC1 sg13_hv_pmos w=2u l=0.4u ; opens the input path while disarmed
XK cascode IB GND GND sg13_hv_nmos w=0.5u l=0.45u ; 1 uA keeps sense near its trip level
XS sense sense VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; current input
Cw_sense sense GND 3f ; wire estimate
Cw_cascode cascode GND 2f ; wire estimate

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
XNB off_raw IB GND GND sg13_hv_nmos w=9.15u l=0.45u ; off threshold near GND - 20 mV
Cw_on_raw on_raw GND 3f ; wire estimate
Cw_off_raw off_raw GND 3f ; wire estimate

* THRESHOLD INVERTERS
XI1P on_b on_raw VDC1 VDC1 sg13_hv_pmos w=0.3u l=1u ; trips low, on_raw rises on the fast edge
XI1N on_b on_raw GND GND sg13_hv_nmos w=2u l=0.45u ; trips low, on_raw rises on the fast edge
XI2P off_b off_raw VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; trips high, off_raw falls on the release
XI2N off_b off_raw GND GND sg13_hv_nmos w=0.3u l=1u ; trips high, off_raw falls on the release
Cw_on_b on_b GND 2f ; wire estimate

* PASSED LATCH
* passed is set once AC has gone below the off threshold while OUT is high, and cleared while
* on is low. It holds its state without a driver during a window, so it carries a wire load to
* stay defined.
XPS passed off_b ps VDC1 sg13_hv_pmos w=1u l=0.4u ; sets passed within 1 ns
XPS2 ps out_b VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; only inside a window, off may trip before on
XNC passed on_b GND GND sg13_hv_nmos w=1u l=0.45u ; clears passed between windows
Cw_passed passed GND 5f ; wire estimate

* OUT INVERTED
XOI out_b OUT VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; minimum, drives two latch gates
XON out_b OUT GND GND sg13_hv_nmos w=0.5u l=0.45u ; minimum, drives two latch gates

* WINDOW LATCH
* done is set when OUT falls after passed, and holds on low until AC has risen well above GND.
* Without it a trough that lingers below GND, or VMIN lifted by MN's gate charge, trips on or
* off again and starts a second window in the same half-cycle. Set and clear both act on
* done_b, which only the weak back inverter holds.
XDS1 done_b passed ds1 GND sg13_hv_nmos w=1u l=0.45u ; set on the release
XDS2 ds1 off_b ds2 GND sg13_hv_nmos w=1u l=0.45u ; set on the release
XDS3 ds2 out_b GND GND sg13_hv_nmos w=1u l=0.45u ; blocks the set while OUT is high
XKP done_b done VDC1 VDC1 sg13_hv_pmos w=0.3u l=2u ; weak back inverter
XKN done_b done GND GND sg13_hv_nmos w=0.3u l=2u ; weak back inverter
XDP done done_b VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; twice XDN for equal edges
XDN done done_b GND GND sg13_hv_nmos w=0.5u l=0.45u ; minimum, the clear is not timed
XNF on_raw done GND GND sg13_hv_nmos w=1u l=0.45u ; holds on low against the copy current
XOB on_b done_b VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; lifts on_b before XNC clears passed
Cw_done done GND 2f ; wire estimate

* REARM
* Half a copy of the input current against twice XK, loaded only while done is set, so the
* branch draws no current between windows. rearm_raw starts to fall once AC is some 40 mV
* above GND and clears the latch through XRP. It recovers from the copy current alone, slowly
* enough that the latch has flipped first.
XPR rearm_raw sense VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; half copy of the input current
XNR rearm_raw done nr GND sg13_hv_nmos w=0.5u l=0.45u ; load switch
XNL nr IB GND GND sg13_hv_nmos w=1u l=0.45u ; twice XK
XRP done_b rearm_raw VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; clears the latch
Cw_rearm_raw rearm_raw GND 2f ; wire estimate

* OUTPUT
* OUT = on and (off or not passed)
XN1 OUT on_b GND GND sg13_hv_nmos w=1u l=0.45u ; end of window, not timed
XN2 OUT off_b n2 GND sg13_hv_nmos w=2u l=0.45u ; fast release
XN3 n2 passed GND GND sg13_hv_nmos w=2u l=0.45u ; fast release
XP1 p1 on_b VDC1 VDC1 sg13_hv_pmos w=4u l=0.4u ; two in series, 0.5 ns edge into 25 fF
XP2 OUT off_b p1 VDC1 sg13_hv_pmos w=2u l=0.4u ; parallel to XP3, half width is enough
XP3 OUT passed p1 VDC1 sg13_hv_pmos w=4u l=0.4u ; two in series, 0.5 ns edge into 25 fF
Cw_out OUT GND 5f ; wire estimate

.ends
