.subckt adiode_p X VDC1 VDC2 GND IB ARM OUT

* BIAS AND REPLICA
XMB IB IB GND GND sg13_hv_nmos w=4u l=1u ; IB near 0.8 V at 4 uA
XMR gate IB GND GND sg13_hv_nmos w=1u l=1u ; 1 uA replica leg, kept on so the gate needs no settling
XML load IB arm_source GND sg13_hv_nmos w=2u l=1u ; 2 uA load reference
XSW arm_source ARM GND GND sg13_hv_nmos w=8u l=0.45u ; cuts every leg but the replica while disarmed
XM2 gate gate VDC1 VDC1 sg13_hv_pmos w=8u l=0.4u ; weak inversion, matches the input density
XM3 load load VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; 2 uA per um for compact loads
XCG gate VDC1 cap_cmim w=8u l=8u ; holds the gate against coupling from X
* The falls of on_raw and off_raw at the start of a window pull load down through the overlap
* capacitance of the loads, and XM3 alone took several ns to restore it. The loads nearly doubled,
* so the off comparison released at blanking near a low peak and late while X fell.
XCL VDC1 load VDC1 VDC1 sg13_hv_pmos w=6u l=5u ; gate capacitor, 114 fF at 0.8 V below VDC1 at typical, about 1.5 times the gate load on load

* COMMON-GATE INPUT
* The input n-well sits on VDC1, not on X, so the well capacitance does not couple X into the
* gate. At X = VDC1 the input and the replica see no body bias, and below it the input is off.
XM1 sense gate X VDC1 sg13_hv_pmos w=40u l=0.4u ng=4 ; 5x the replica density match, about 9 uA at X = VDC1
XD sense sense arm_source GND sg13_hv_nmos w=2u l=0.45u ; low-swing current input
XPB sense load VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; 1 uA keeps sense near its trip level
Cw_sense sense GND 5f ; wire estimate

* CURRENT COMPARISON
* Each comparison has a second load that its own output switches off, so it snaps over and
* releases at a lower input current than it trips at. The off comparison trips close to VDC1 and
* gets a third load once passed_b falls, which moves its release above VDC1 by about R_on dI/dt
* times the release delay of this cell and driver_p together.
XNA on_raw sense arm_source GND sg13_hv_nmos w=4u l=0.45u ; twice the input current
XLA on_raw load VDC1 VDC1 sg13_hv_pmos w=8.2u l=0.4u ; release level a few mV below VDC1
XLA2 on_hold load VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; 4 uA more to trip just above VDC1
XHA on_raw on on_hold VDC1 sg13_hv_pmos w=1u l=0.4u ; hysteresis switch
XNB off_raw sense arm_source GND sg13_hv_nmos w=2u l=0.45u ; full input current
XLB off_raw load VDC1 VDC1 sg13_hv_pmos w=5u l=0.4u ; 10 uA, so off is set well before blanking ends
XLB3 off_extra load VDC1 VDC1 sg13_hv_pmos w=6u l=0.4u ; 12 uA more once passed sets the off threshold
XLB2 off_hold load VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; 2 uA more to trip
XHB off_raw off off_hold VDC1 sg13_hv_pmos w=1u l=0.4u ; hysteresis switch
XHB3 off_raw passed_b off_extra VDC1 sg13_hv_pmos w=2u l=0.4u ; off threshold switch
XPU on_raw armed VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; holds OUT low while disarmed and in the arm delay
Cw_on_raw on_raw GND 3f ; wire estimate
Cw_off_raw off_raw GND 3f ; wire estimate

* ARM DELAY
* While disarmed, sense drifts up and the loads weaken, since their legs are cut. For about 30 ns
* after ARM rises, until both have settled, on is held low and XPU holds on_raw high. Without the
* delay OUT pulsed high at ARM and MP closed against the full rail.
XAS arm_delay_b ARM arm_sink GND sg13_hv_nmos w=1u l=0.45u ; starts the delay
XAI arm_sink IB GND GND sg13_hv_nmos w=0.5u l=1u ; 0.5 uA from the 4 uA bias sets the delay
XAR arm_delay_b ARM VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; fast restore when disarmed
XCA arm_delay_b GND cap_cmim w=2.5u l=2.5u ; 9 fF, about 30 ns with the device capacitance
XAP armed arm_delay_b VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; inverter, minimum
XAN armed arm_delay_b GND GND sg13_hv_nmos w=0.3u l=0.45u ; inverter, minimum
XBP armed_b armed VDC1 VDC1 sg13_hv_pmos w=0.5u l=0.4u ; inverter, minimum
XBN armed_b armed GND GND sg13_hv_nmos w=0.3u l=0.45u ; inverter, minimum

* LOGIC
* passed_b falls when the blanking time is over and is restored when on falls. It holds its
* state without a driver during a window, so it carries a wire load to stay defined.
XPI1 on on_raw on_supply VDC1 sg13_hv_pmos w=2u l=0.4u ; trips high, on_raw falls on the fast edge
XNI1 on on_raw GND GND sg13_hv_nmos w=0.3u l=0.45u ; trips high, on_raw falls on the fast edge
XPG on_supply armed_b VDC1 VDC1 sg13_hv_pmos w=4u l=0.4u ; twice XPI1, so the on edge slows little
XNG on armed_b GND GND sg13_hv_nmos w=0.3u l=0.45u ; holds on low until the arm delay is over
XPI2 off off_raw VDC1 VDC1 sg13_hv_pmos w=1.5u l=0.4u ; trip point sets the release delay
XNI2 off off_raw GND GND sg13_hv_nmos w=0.6u l=0.45u ; trip point sets the release delay
XPL passed_b on VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; clears passed
XNL passed_b late GND GND sg13_hv_nmos w=1u l=0.45u ; sets passed
Cw_on on GND 2f ; wire estimate
Cw_passed passed_b GND 5f ; wire estimate

* BLANKING
* late rises about 2 ns after OUT, once MP has closed and X shows its current. From then on
* only the off comparison holds OUT, so a window that closes MP near a low peak of X ends as
* soon as X is under the off threshold instead of when X falls below VDC1.
XDS late_source load VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; 4 uA from the bias sets the blanking time
XDP late out_b late_source VDC1 sg13_hv_pmos w=0.3u l=0.4u ; small, out_b is on the on path
XDN late out_b GND GND sg13_hv_nmos w=0.3u l=0.45u ; fast reset
XCD late GND cap_cmim w=2.5u l=2.5u ; 9 fF blanking capacitor

XN1 out_b on n1 GND sg13_hv_nmos w=2u l=0.45u ; out_b = not (on and (off or passed_b))
XN2 n1 off GND GND sg13_hv_nmos w=2u l=0.45u ; release path, twice the minimum for speed
XN3 n1 passed_b GND GND sg13_hv_nmos w=2u l=0.45u ; release path, twice the minimum for speed
XP1 out_b on VDC1 VDC1 sg13_hv_pmos w=1u l=0.4u ; end of window, not timed
XP2 p1 off VDC1 VDC1 sg13_hv_pmos w=2u l=0.4u ; series pair, twice the minimum
XP3 out_b passed_b p1 VDC1 sg13_hv_pmos w=2u l=0.4u ; series pair, twice the minimum
XCP p1 GND cap_cmim w=2.5u l=2.5u ; 9 fF, p1 floats while both halves are off, and the off edge lifted it 0.29 V above VDC1

* OUTPUT
XPO OUT out_b VDC1 VDC1 sg13_hv_pmos w=4u l=0.4u ; 0.5 ns edge into 25 fF
XNO OUT out_b GND GND sg13_hv_nmos w=2u l=0.45u ; 0.5 ns edge into 25 fF
Cw_out OUT GND 5f ; wire estimate

.ends
