Design failures
===============

Each failure met while building the macro is kept here with its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Failure and cause
     - Fix
   * - coil model
     - ngspice's parameter parser has no ``pi``, so every derived tank parameter was undefined and the deck stopped.
     - The constant is given as its own parameter.
   * - ppfm_ctrl in d_cosim
     - The controller came out of reset only at the first pol edge. Icarus sees no edge on an input that starts low, so the asynchronous reset never fired and the arms stayed unknown until the tank moved.
     - The benches start RST_N high and pull it low at 20 ns, so the reset edge is real. A 1 ns pulse at the very start made ngspice reject a time step across the edge, which the Icarus process cannot follow back ("time reversal"). The macro's own power-on reset is part of the reset case S1, which is not built yet.
   * - whole receiver
     - The operating point with ``.ic`` on the two rails failed in gmin stepping, with every node NaN.
     - The bench holds the rails through 0.1 Ohm for the operating point only and releases them within 10 ps.
   * - whole receiver
     - Runs stopped with "timestep too small" at switching events, always naming an isolbox diode on VMIN. The diodes themselves were quiet (gmin current only). The failure stayed with the controller replaced by fixed arms, with VMIN tied to GND, with only the well capacitance left in the isolbox, with truncation control switched off and with gmin, rshunt, cshunt, abstol and trapezoidal variants, so it is a Newton failure after a long step, not a truncation error of the well.
     - The internal step is capped at 0.2 ns. Every run so capped has finished, at about 54 s of CPU per simulated microsecond, which is far over the 8 s budget. A cap of 0.5 ns or 2 ns failed between 2.3 and 6.1 us. A 1 ns cap with the transient iteration limit raised to 40 (itl4) failed at 2.75 us, at the first MN window, in the isolbox of MN's well.
   * - whole receiver
     - With SG13G2's isolbox on a p-well that is driven through 10 Ohm, ngspice's operating point converges to a wrong solution between about 10 C and 45 C (the p-well sits at -0.15 V with 15 mA unaccounted for). It is correct at -20 C and 85 C, with .nodeset, or with noopiter. Removing the dinrevh diode of dpwdnw removes it, so it is an interaction inside the kit's model.
     - The receiver's operating point is correct (VMIN is driven hard at rest). The kit model is not changed, and the finding is kept here for the model's owners.
   * - whole receiver
     - With KLU the receiver's operating point came out with VDC1 at 0.04 V.
     - The default sparse solver is kept.
   * - power_stage
     - The operating point failed at slow_cold in the isolbox diodes, and VMIN reached only -0.52 V while AC was at -0.70 V, because the selector's drive is only -AC.
     - ``rshunt`` in the benches, and selector devices widened from 40 um to 200 um.
   * - driver_n
     - The node between the pull-up and its VDC2-gated cascode floated and fell to -0.13 V at slow_cold, forward-biasing its n-well.
     - A holder NMOS (gate on VDC2) keeps that node at or above 0.55 V.
   * - adiode_p
     - In the whole receiver, MP turned on 5.5 ns after X crossed VDC1, near the top of the swing, so it carried about 50 pC a cycle instead of 144 pC and VDC1 sagged to 2.90 V. The first cut ran its input in strong inversion at 2 uA with short loads.
     - A wide input at low current density, compared in current against fixed loads, with switched hysteresis. The on delay is now 1.8 to 3.5 ns. The release is still late (MP opens at -8 mA).
   * - adiode_p
     - The threshold moved by 20 to 60 mV while X slewed, because X couples into the replica gate through the input's gate capacitance.
     - The input n-well is on VDC1 and the replica runs at 1 uA. About 20 mV of movement remains.
   * - adiode_n
     - The first current-mode cut switched on 27 mV above GND, because the input at a higher drain voltage carried 50% more than its replica.
     - Input and replica widened to 4 um, with loads sized from a DC sweep of the input current.
   * - pol_comp
     - It drew 28 uA and then 7 uA of static current. Its sense node never falls below AC, so a ground-referenced inverter stayed half on.
     - The first two inverters pull down to VDC2, and a cross-coupled stage restores the full swing without static current.
   * - bias_core
     - The three-diode start-up never started the core at slow_cold and conducted at fast_hot, leaving the currents 9 to 17% high.
     - A kick start-up, released by a copy of the reference sink, adds no current at the operating point at any corner. Start-up now settles in 1.1 to 1.9 us.
   * - bias_core
     - IMON was 1.47 times the reference current instead of 2, because 0.5 um units carry less current per width than one 12.5 um finger.
     - The reference pair is built from 25 fingers of the unit width.
   * - bias_core
     - A 200 mV, 1 ns step on VDC1 moves the outputs by 23 to 43% during the edge, through the junction charge of the mirror drains. Cascode wells on VDC1 had added 2 uA for 1 ns on each output.
     - Cascode wells on their sources. The stretch row stays missed, and the move 10 ns after the edge is 1.2 to 2.0%.
   * - ppfm_comp
     - Cross-coupled loads sized for 5 mV of hysteresis regenerated in microseconds, and the delay was 410 to 600 ns.
     - Hysteresis by steering a slice of the input device, and a second stage mirrored at three times the load current (142 and 175 ns at typical).
   * - bias_core
     - Every unit device of the trim and mirror arrays was its own instance (156 devices), which made the bias core the costliest block of every whole-receiver step.
     - Each group of identical parallel units is one instance with the summed width and its finger count, so each leg and each output keeps its own area-scaled mismatch draw (46 devices).
   * - whole-receiver command benches
     - The first sweeps showed AC swinging from -2.7 V to 3.8 V with nothing clamping it, and VDC2 falling at the full load rate. The benches included the top netlist by path, so ngspice never expanded $ROOT in the controller's path, d_cosim loaded nothing and only warned about its port counts.
     - The benches inline the top netlist with the path filled in, and a port-count warning now fails the run.
   * - adiode_n
     - In a 12 us diagnostic run of the typical testbench every S3 window was followed, about 4 ns after its release, by a second window that held AC at GND while the tank swung up, so MN carried up to 18 mA in reverse and returned most of the charge it had just delivered. In the block testbench the second window appears when VMIN is lifted by MN's gate charge after the release, which re-trips the off comparison and reopens OUT.
     - A window latch, set on the release and cleared once AC is some 40 mV above GND, holds the on comparison low in between. passed is now set only while OUT is high, because the off comparison can trip before the on comparison.
   * - adiode_n
     - The first window latch was cleared by overpowering its own driver, and at fast_hot it oscillated and drew 17 uA while disarmed.
     - Set and clear both act on the latch's inverted node, which only a weak back inverter holds.
   * - adiode_p testbench
     - The testbench modelled MP as 5.6 Ohm, the sum of MPA and MPB, but X sits between them and sees only MPA's 4.2 Ohm. At that resistance the off comparison never tripped in a 20 mA window at 80 mV/ns, and MP opened at -20 mA.
     - The testbench uses 4.2 Ohm and integrates the forward and reverse charge of each window.
   * - adiode_p
     - A swing that peaked below the off trip level kept MP closed until X fell below VDC1, and such a window returned 40 to 116 pC to the tank. This was the first window of every S2 burst in the 12 us diagnostic run of the typical testbench.
     - A blanking signal rises about 2 ns after OUT, and from then on only the off comparison holds OUT. The off comparison gets a third load once the blanking ends, which moves the release about 21 mV above VDC1.
   * - adiode_p
     - At fast_hot MP opens at +10 to +13.5 mA, so a window loses a third of its charge. The off threshold is a fixed bias current against the input current, and the input's current rises slowly with X in moderate inversion.
     - Not fixed. A threshold that tracks the input's own current at X = VDC1 would remove the spread.
   * - efficiency testbench
     - The GND pin ammeter read zero, so MN's forward and reverse charge came out as zero. ngspice takes a node named GND as ground, so the macro's GND port is node 0 inside every subcircuit. MP's charge, taken from the VDC1 pin less its median, also counted the drivers' supply pulses as reverse charge.
     - Each switch's charge is the tank current while that switch's gate is on, split by sign. The GND ammeter is gone.
   * - adiode_p
     - In the regulation bench at typical, 3.6 V and full loads (the two mismatch dies of make long, rerun with the switch nodes saved), on die 1 OUT pulses high for about 4 ns about 1 ns after ARM rises at the start of every S2 burst, while X is still 1.3 V below VDC1. MPA then closes and VDC1 discharges through MP into the tank at up to 92 mA, about 345 pC a burst, so VDC1 never reaches its threshold on that die.
     - The cause is the disarmed state. With its legs cut, sense drifts up towards VDC1 through XPB and the load mirror drifts off, so when ARM rises the comparison legs see the full sense voltage against weak loads. The nominal die does it too after a long enough disarm: armed from its settled disarmed state with X 1.3 V below VDC1, the block takes 1878 pC from VDC1 (``adiode_p_arm`` bench on the old netlist, typical, no mismatch). An arm delay from the bias current (about 30 ns at every corner, 26 to 40 ns over the mismatch samples of ``adiode_p_arm``) now holds ``on`` low and on_raw high until sense and the loads have settled. The ``arm_charge`` row runs that bench with 20 mismatch samples at each corner, and every sample gives 0 pC.
   * - adiode_p
     - The first repair of the arm pulse kept the sense diode and the load reference on while disarmed. It moved the on threshold from 1.4 to 11.5 mV and the off threshold from 21 to 35 mV, so MP opened at +11 to +13 mA, because the comparison legs' common source now carried the switch's drop and the sense diode's did not. It also drew 52 uA while disarmed with X 0.1 V above VDC1 (adiode_p testbench, typical).
     - Reverted in favour of the arm delay above, which leaves the legs and their thresholds as they were.
   * - adiode_p
     - The arm delay first acted only through XPU, which held on_raw high until the delay was over. OUT still pulsed to 2.9 V at ARM, because with sense near 2 V the comparison leg sinks far more than a 0.5 um pull-up can hold (a deck of the block alone with X 1.3 V below VDC1, typical).
     - The delay also holds ``on`` low, through a series pull-up and a pull-down in the inverter after on_raw.
   * - whole-receiver command benches
     - In a clone under a path with capital letters the controller did not load, because ngspice lowercases the netlist text and with it the controller's path in d_cosim's arguments.
     - Each run folder holds a link to the controller, and the deck names the link.
   * - typical testbench
     - The 30 us typical run was stopped by its 20 minute limit.
     - The run is 26 us with means from 7 us, and the limit is 50 minutes.
   * - ppfm_ctrl
     - With S2 bursts of four MP windows, VDC1 fell by about 5 mV/us at 3.6 V and full loads. The windows were blamed at first, but each carried about 155 pC in a 12 us diagnostic run of the typical testbench. The bursts held half the windows that were set (next entry).
     - Six windows a burst, and the bridge below.
   * - controller bridges
     - Every input edge reached the controller twice. adc_bridge reports an unknown state between its two thresholds, and Icarus takes 0 to X and X to 1 as two rising edges, so the window counter ended each S2 burst after three MP windows instead of six.
     - The input bridges have one threshold at 0.6 V, as a CMOS input has.
   * - pol_comp
     - At slow_cold (ss, -20 C, VDC1 2.88 V, VDC2 1.152 V) the output latch could not flip, so pol stopped switching 1.16 us after reset release in the whole receiver and stayed high while AC swung from 0 to 2.45 V. Each side was set by a PMOS with only VDC1 - VDC2 = 1.73 V of gate drive, against a cross-coupled NMOS with the full VDC1 on its gate, and the two balanced with o2 at 0.686 V. The block testbench ran at mos_tt on a 1 us ramp, on which even a 42 nA latch flips.
     - Each side of the latch is now a NAND of its VDC2-level input and the other side. The input's own NMOS is in series on top of the cross-coupled one, so an input at VDC2 leaves the pull-down almost off while the PMOS sets the node. The ``pol_comp`` bench counts pol edges per period in S2 and S3 swings at 6.78 MHz at every corner, and gets exactly two in each.
   * - pol_comp input well
     - The input p-well follows AC while its n-well sat on VDC1, so that junction was forward-biased by as much as AC overshoots VDC1 in S2, about 0.2 V in the whole receiver. With AC held 0.3 V above VDC1 it passed 18.8 pA at fast_hot.
     - The n-well sits on VMAX, the higher of VDC1 and X, which follows AC within MPB's drop while MP conducts. The same case passes 0.1 pA at every corner.
   * - adiode_n
     - In the whole receiver the input device sat in VMIN, which neither selector holds while AC is within a threshold of GND. VMIN followed the fall of AC to 0.19 V below GND, so the on comparison tripped with AC near -0.1 V, and after a release MN's gate charge lifted it to 0.2 V above GND.
     - The input has a well of its own, tied to GND while armed and passed to AC below GND while disarmed. The off load is 10.1 um, for -21.4 mV against -20.5 mV before in the block testbench, and the on delay is 4.01 and 2.52 ns at 10 and 80 mV/ns (4.34 and 2.75 ns before).
   * - adiode_n
     - passed was held only by its wire load during a window, and the window latch was cleared by overpowering its weak back inverter from rearm_raw, which falls over some 20 ns and whose load switched itself off. With time steps above 0.2 ns the whole receiver stopped on these slow flips with "timestep too small".
     - One latch, done, is set once AC has gone below the off threshold and holds until the rearm, so OUT falls with off and a trough that lingers below GND starts no second window. An inverter squares rearm_raw before it clears done. With the input well the block has five devices fewer and draws 0.7 uA more while armed, and the linger cases of the block testbench give one window each.
   * - power_stage
     - VMIN had no DC path while AC was within a selector threshold of GND.
     - A long device to GND with its gate on VDC2, about 2 MOhm near GND and 0.65 uA with AC at -0.8 V at every corner.
   * - level_up
     - set fell to -0.5 V on every rising input, because the in_b edge coupled through XMN2's gate while both sides of set were off.
     - The pull-downs have their gates on VDC2 and are switched from their sources. set stays within 30 mV of its rails, and the delays are 0.65 ns rising and 0.71 ns falling (0.40 and 0.90 ns before).
   * - driver_n, driver_p, driver_fw
     - The node between the two input NMOS fell to -0.28 V in driver_n when ARM fell, and to -0.21 V in driver_fw on pol edges while disarmed, because both halves were off when the gate edge came.
     - A keeper on VDC1 holds the node while disarmed in driver_n and driver_p, whose delays are unchanged. In driver_fw ARM's device moves to the bottom, so pol edges find the node near VDC1, and the release is 45 ps later.
   * - adiode_p
     - p1, between the series PMOS of the output gate, stayed 0.29 V above VDC1 for several ns after ARM rose, lifted by the off edge while both halves were off.
     - 9 fF on p1 limits the lift to about 0.16 V. The block testbench figures are unchanged.
   * - bias_core ready flag
     - In the drawn core IB_OK rose to 1.2 V some 20 ns after the bias was released from its zero-current state, long before the master current flowed, so the controller's reset hold let go early. The kick switch sat between the starved master leg and IB_OK, and the wire of the node between them, charged to VDC1 while kick was high, dumped its charge into IB_OK when kick fell. The schematic's 10 fF wire estimate on IB_OK had hidden it.
     - The kick switch sits on the VDC1 side and the starved device drives IB_OK itself, so no stored charge reaches IB_OK faster than the master leg allows. In a start from the zero-current state at 4.5 V, IB_OK crosses the shifter's threshold after about 250 ns.
   * - receiver operating point
     - At slow_cold, 3.0 V and full loads, with the trim code 30 that the trim search chose, the regulation run stopped at its operating point with "timestep too small", while codes 20, 25, 29 and 31 converged. Plain Newton from the initial guess wandered off, and gmin and source stepping did not recover it.
     - The receiver decks set ``noopiter``, so the operating point starts with gmin stepping. It converges at every point tried since.
   * - extracted bias core in the benches
     - Magic's extraction holds every matched unit of the drawn core as a device of its own, 312 against the schematic's 50, so every whole-receiver run evaluated twice the transistors. Its dummies, with every terminal on one net, also had no stress reading, and the regulation bench stopped on the count.
     - ``layout/merge.py`` merges units that share all their nets into one device with a finger a unit (62 devices), and a dummy reads 0 V of stress.
   * - ppfm_comp
     - At fast_hot the output chatters on a slow ramp through the upper trip point, with a period of about 115 ns. A DC sweep showed a stable state up to 15 mV past the trip: the stage node at the threshold of the first output inverter, OUT and its inverse both part way, and both NMOS steering switches on. Through their common source they tied left to right, XMSL carrying 6.5 nA backwards, and that negative feedback held the stage node at the threshold. With the testbench's 200 ns step cap the same run stalled with the internal nodes frozen, and the trip point moved with the ramp rate, so the bench counted two edges. A Schmitt trigger as the first output inverter removed the chatter in the block bench, but the whole receiver's operating point then failed at slow_cold and at typical with light loads, and a fast_hot run stopped at 0.91 us, so it was taken out again.
     - The bench caps its step at 20 ns and gives the rails some of their capacitance, so the chatter shows as edges. Both steering switches now take their gate from the inverse of OUT, an NMOS to the left and a PMOS to the right, so they are never on together. That gave two edges at the three corners over 10 mismatch samples each and at fast transistors, 85 C and 2.88 V, with 21.2 to 27.7 mV of hysteresis on VDC1 and 8.9 to 11.6 mV on VDC2 (``signoff sim`` of the ppfm_comp bench before commit f23adfd). The first try of this mend, with the MIM capacitor of adiode_p below, was taken out after the CI run of commit a458882. With ppfm_comp alone mended, the typical deck and zx_exit at fast_hot ran whole (``signoff sim`` before commit f23adfd).
   * - power_stage
     - After each MP window driver_p charges GPA from the VMAX reservoir while X still sits near VDC1, where neither selector conducts. VMAX sagged about 0.4 V, MPA was left 0.38 V on, and at fast_hot it returned up to half of the window's charge from VDC1.
     - The reservoir went from 20 to 60 pF. The reverse share at fast_hot fell to 5.9 % at 3.0 V coupling and 4.2 % at 4.5 V.
   * - model fit
     - The fit's check of the ngspice log for the word "error" matched node names such as ``mirror``, and its check for "failed" matched the warnings of gmin stepping that precede a good operating point.
     - The check reads only lines that begin with an error, an error message with a colon, a stopped time step, and failures that are not warnings. A missing figure still stops the fit.
   * - whole receiver
     - With the Schmitt trigger in ppfm_comp the operating point failed at slow_cold (gmin and source stepping both), because the rails were precharged to 3.0 and 1.2 V, where reg1 and reg2 sit at their trip points and a Schmitt trigger has no single solution. Precharging to 2.97 and 1.185 V cured that point, but the operating point then failed at typical with light loads.
     - The Schmitt trigger was taken out, and the precharge is 3.0 and 1.2 V again. With the plain inverter both decks start.
   * - whole receiver
     - A load-step run at 3.0 V stopped with "timestep too small" at 1.93 us in MN's isolbox. Just before, VMIN had risen with AC to 0.28 V after an MN window, because between GND and the threshold of XSD neither selector conducts and the wells of MN and FW follow AC through their junctions. The same deck with either of two unrelated block changes undone ran on, so the stop depends on the trajectory.
     - Not fixed in the circuit. The same deck with the plain output inverter in ppfm_comp ran on. The rise of VMIN is kept as case D15 of the design review.
   * - whole receiver
     - The 8 us start with the bias discharged stopped at 6.95 us with "timestep too small" in MN's isolbox, long after the start was over, once the VMAX reservoir and the controller's fallback had changed the trajectory.
     - The start bench runs for 6 us. The fragility itself is case D15 of the design review.
   * - pol_silent
     - At fast_hot pol_comp still switched with its bias input cut, biased by leakage at 85 C, so the controller never fell back and the bench, which required a fallback, stopped without a figure.
     - The bench judges the rails and the stress whether or not the fallback acts, and prints pol's edges a microsecond after the release and the time to the fallback where there is one.
   * - whole receiver
     - With ``.option klu`` every operating point at slow_cold failed: dynamic and true gmin stepping, source stepping and the transient operating point all stopped on a singular matrix at an internal node of an rppd unit of the extracted bias core. At fast_hot the load step on VDC2 found an operating point with KLU but stopped at its first time step (1e-13 s) in MN's isolbox, and the same deck with Sparse ran on. KLU costs 0.83 to 0.89 of Sparse's CPU in the transient, so it is worth keeping where it starts.
     - A whole-receiver run whose operating point fails with KLU, or whose transient stops within its first nanosecond, is made again with Sparse, and its log says so. A failed KLU attempt can first restart the transient and run for up to 3 us before the bench sees the failure, which costs CPU.
   * - whole receiver
     - Under the plain 0.2 ns cap the regulation run at typical, 3.6 V and full loads stopped with "timestep too small" in MN's isolbox at 4.74 us, twice on the same deck, while an earlier run of the same netlist, whose precharge sources held constants in place of parameters, had passed.
     - The whole-receiver decks add chgtol=1e-16, and the same deck then ran past the stop. It costs about a third more time points (design review D16).
   * - load_step_vdc1
     - With the step at a fixed 5 us, VDC2 had no whole period before it at slow_cold 3.0 V, slow_cold 4.5 V and fast_hot 4.5 V, because VDC2's periods last up to 5 us while VDC1 starves. Once the step was placed by the control script, pauses off the 0.5 us grid looked like aborted runs, because nscript expands the pause time to six digits.
     - The step comes at the first pause after VDC2's first whole period, and a pause counts as one within 1 ns of its time.
   * - adiode_n
     - In the first MN window after the reset ring-up, AC's trough passed GND by only 26 mV, the window never met the off threshold and MN conducted backwards for 16 ns, so both rails dropped 22.5 mV in 20 ns.
     - Not fixed (design review D19).
   * - pol_watch
     - With the pmos gated by POL on the VDC2 side of the reset pair, its switch node lifted pol_b at each falling pol edge and cut the reset pulse short, so SILENT never cleared once pol resumed after a silence.
     - The switch gated by pol_b sits on the VDC2 side and the one gated by POL on the hold node.
   * - pol_watch
     - A capacitive feedback from SILENT to the hold node alone gave SILENT 10 to 90 % edges of about 400 ns. A strong nmos feedback latched SILENT on, and at slow_cold it made SILENT toggle after pol resumed.
     - A weak nmos (0.15 um by 4 um) from the hold node to GND, gated by SILENT, snaps the slow ramp and is overridden by a reset pulse. The edges take 17 to 50 ns and SILENT clears on the first falling pol edge at every corner.
   * - pol_watch in the whole receiver
     - With a detection time of 3.2 to 9.5 carrier periods, pol_silent let VDC2 climb to 1.377 V at slow_cold and VDC1 to 3.174 V at typical before the fallback, which came 1.5 and 3.0 us after the release. With pol_comp's bias cut, pol still made a few edges a microsecond, and each falling edge reset the watch.
     - The leak mirror went from 20 to 9 um of length, which brings the detection time to 1.5 to 3.7 periods over the corners and 10 mismatch samples, close to the two to three ticks of the watch it replaces. A pol with a 70 % duty then leaves the hold node only 49 mV above its trip at fast_hot on one sample, and an 8 um mirror gave a false silent there, because the node is reset on falling edges only.
   * - pol_watch
     - A second reset on each rising pol edge, first with switches of 3 and 1 um by 0.3 um, drew up to 317 nA from VDC2 at fast_hot against 300 nA, since every fF of gate on pol_b and pol_d costs about 8 nA at the carrier rate. With switches of 0.5 um by 0.13 um the pulse was too short to restore the hold node, so after a silence SILENT cleared on the first rising edge, set again and cleared on the falling one (3 edges at fast_hot), and with 1 um switches pol_d went 222 mV below GND at slow_cold, most likely through the overlap capacitance from pol_b, since its own capacitance was small; that path was not checked on its own.
     - XMS2 of 2 um by 0.13 um, XMC2 of 1 um by 0.13 um and a pull-up of 0.15 um by 2.5 um: the hold margin is at least 280 mV over 10 samples a corner, the supply at most 269 nA, the excursion at most 182 mV, and the detection times 250 to 563 ns (``signoff sim`` of the pol_watch bench before commit fd9dc4f). In the CI run of fd9dc4f, however, the operating point of both zx_exit runs at slow_cold failed under gmin, source and gmin-step options alike, and converged on the same deck with the old block in place, and the typical deck stopped at 6.38 us with "timestep too small". The rising-edge reset was taken out again, and the hold margin stays pending.
   * - rung-up start
     - With the transmitter started in its steady state in every whole-receiver deck, zx_exit never entered 0X at typical (3.0 and 4.5 V) and stayed in it for only 134 ns at slow_cold, 3.0 V, because VDC2 no longer sagged below its trip in the first ring-up and S3 did not pass to 0X as the bench expects.
     - The rung-up start is an include of its own (``benches/include/rung_up.sp``), and with swing_start at zero both tanks start at rest, as zx_exit and start_discharged need. ``zx_exit`` then met its rows at all six points again.
   * - load_step_vdc1
     - With the means counted from 0.5 us after the rung-up start, the VDC2 mean before the step took in VDC1's climb into its band, and the shift came out at 24 to 27 mV at slow_cold against 1.3 to 11.8 mV before.
     - Both load steps count from 2 us (``SETTLED``), where VDC1 has reached its band.
   * - coil model
     - test_coil holds the idle amplitude of the receiver tank within 2 % of vac_oc, and at 3.0 V it reads 3.0599 V from 14 to 16 us and 3.0584 V from 32 to 34 us, so the coupling solution sits 1.9 to 2.0 % high. A zero-valued .ic on the transmitter capacitor moved the reading by 0.25 mV and failed the test.
     - Not fixed. The transmitter's start lives in ``benches/include/rung_up.sp``, which the test does not include. The cause of the 1.9 % is not found.
   * - step control
     - On the pol_watch netlist the 0.5 ns cap with chgtol=1e-16 stopped with "timestep too small" at 3.99 us at fast_hot, 4.5 V, light loads (``make stepcap``), and the 1 ns cap had stopped at 12.4 us at the same point on the netlists before pol_watch, in MN's isolbox both times.
     - Every whole-receiver deck runs under the 1 ns cap. A run of the Python benches that stops is made again whole under the 0.2 ns cap, so a stop costs the time up to it and no figure. The typical deck has no second run.
   * - load_step_vdc2
     - With the rung-up start, VDC2 dips to about 1.17 V near 2 us while VDC1 climbs into its band, and the ripple window, which opens at 2 us, takes the dip in. The CI run of c2398e6 read 86.7 to 117.3 mV against 67.6 to 94.0 mV with the tanks started at rest.
     - Not fixed. The window needs to open after VDC1's first whole period, which the bench does not yet find.
   * - CI time
     - With the 54 regulation runs in the sign-off, the spec check of ``signoff/enkapo.toml`` took 167 minutes on 8 cores in the CI run of c2398e6, and the project's CI stopped it at its limit of two hours. The whole-receiver runs took 64,400 CPU s, 44,500 of them in regulation, at 42 to 96 s a simulated us under the 0.2 ns cap.
     - The whole-receiver benches run under the 1 ns cap, and the regulation bench runs outside CI (``make regulation``), so its three rows stand in the pending list.
   * - power-up on a supply
     - With the rails charged from 0 V through 10 Ohm over 1 us and RST_N following VDC2, the start-up at typical, 4.5 V and full loads never regulated, and VDC2 ended at 0.01 V (``power_up`` on the netlists of c96a97a). Until the start-up kick, nothing held IB_OK down, and the rail ramp dragged it up through the wiring to about 0.58 of VDC2. The level_down on VDC2 read it at about half a volt, so the controller left its reset at 0.69 us with the comparators unbiased. adiode_n's output rests high without bias, so MN closed and shorted VDC2 through L_RX. With VDC2 gone, the shifters' pull-downs and the trim switches had no gate drive, so MN stayed closed.
     - IB_OK is a current comparison: a fifth of a master unit against two reference units (40 nA), so it falls when the master current does, VDC2 collapse included. ``bias_ready`` reads it on VDC1 at about half of VDC1 and holds the arm shifters of MP, MN and FW low until then. The ``power_up`` bench holds the case at every corner and on mismatch samples.
   * - level_up hold
     - With the hold device below the set_b pull-up, the falling HOLD edge coupled the node between the two PMOS 0.5 V below GND, where nothing drove it, and the pull-up saw 3.71 V in ``start_discharged`` at typical, 4.5 V.
     - The hold device sits on VDC1, so the same edge turns it on and drives that node to VDC1 (3.48 V).
   * - adiode_n testbench
     - At the crossing of slow transistors, -20 C and VDC1 at 3.12 V (``make crossed``), the operating point failed in MN's isolbox after gmin and source stepping both, and the run gave no figure. With MP and MN open, only junction leakage sets X, VMAX and VMIN, and at -20 C there is almost none. A Newton start for those three nodes cured that crossing, but the same failure came back at slow transistors, 27 C and 3.12 V.
     - The bench sets gmin to 10 pS, which carries 30 pA across a junction at 3 V. Every crossing of ``make crossed`` now converges, the figures at those that converged before moved by less than 0.1 %, and the row ``adn_reverse_cold_high`` keeps the first case in CI.
   * - adiode_p
     - At fast transistors, -20 C and VDC1 at 3.12 V (``make crossed``) MPA returned up to 9.1 % of its forward charge, and at slow transistors with the same rail it opened at -5.61 mA. In the adiode_p bench at ff, -20 C and 3.12 V on the netlists of a60eb51, the static balance of the off comparison sits about 20 mV above VDC1, but off_raw crossed half 3.7 ns later, with X already 11 to 22 mV below VDC1. The falls of on_raw and off_raw at the start of a window pulled the load gate down through the overlap capacitance of the loads, XM3 alone restored it slowly, and the off loads carried 18 to 21 uA instead of 10 and 12 uA early in the window and sagged back while X fell. At fast_hot the same boost lifted the off threshold close to the window's peak current, so MP opened at +11 mA and OUT fired a second time.
     - A capacitor from the load gate to VDC1 holds it through the start of the window. A 150 fF MIM capacitor (commit 4d763fa) brought the reverse charge to at most 3.9 % in the block bench, but stopped whole-receiver runs (next row). A 6 um by 5 um PMOS gate, 114 fF at typical, now does it: 2 edges a period, reverse charge at most 3.67 % at the three corners, 3.92 % at fast transistors and -20 C and 4.40 % at slow transistors, -20 C and 3.12 V, and -4.81 mA of opening current at the last (``signoff sim`` of the adiode_p bench before commit f23adfd). MP still opens at up to +7.12 mA at fast_hot (pending).
   * - adiode_p in the whole receiver
     - With the 150 fF MIM capacitor on the load gate, the typical whole-receiver deck stopped at 1.85 us with "timestep too small" in the pwell diode of MN's isolbox, and both zx_exit runs at fast_hot stopped under both step caps, the last at its first time point (CI run of commit a458882, and again with ``signoff sim`` on that netlist with the ppfm_comp mend alone beside it). A run of the same deck to 1.86 us with more nodes saved went through, with GPA, OUT and the load gate as in the block bench, so no wrong firing of MP was seen. The kit's MIM capacitor has a 55 mOhm series resistor, which with 150 fF is a pole at femtoseconds; that it set off the failure is a guess that was not tested on its own.
     - The MIM capacitor is replaced by the gate of a PMOS with source, drain and well on VDC1. With it, the typical deck (3.0014 and 1.1952 V, 17.5 s of CPU a simulated us) and both zx_exit runs at fast_hot ran whole (``signoff sim`` before commit f23adfd).
   * - power_up bench
     - In the CI run of commit f23adfd, the power-up run at fast_hot, 4.5 V, on the nominal die gave 5.68 V of stress across XPO2 of driver_n within its first picoseconds. The operating point of the unpowered macro, which gmin stepping found, held VMIN and the gates of MN and FW at -1.08 V and VDC2 at -77 mV with 7.7 mA circulating in L_RX, and GN then swung to -1.68 V. The other eight power-up runs of that CI run started from 0 V. The unpowered macro has no defined operating point, since most of its nodes float at 0 V of supply.
     - The power-up deck starts its transient with uic, from every node at 0 V and no coil current, as a chip does. The same decks then gave 3.32 V of stress at fast_hot and 3.38 V at typical (ngspice by hand on the CI decks of f23adfd, the typical figure within 3 mV of CI's).
