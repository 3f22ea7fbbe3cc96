Design review
=============

The plan was reviewed before design work began, by reading the requirements and the plan only and working concrete cases through it. A second reading of the plan added cases S1 to S4. Each fault that held is kept below with its fix and the test or run that covers it. The "covered by" column names a bench or test of this repository. Where that bench has not yet run at the corner the case needs, the entry says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In S2, AC falls to 2 VDC2 - VDC1 - d (about -0.7 V). Every device between AC or VMIN and VDC1 or VMAX would see 3.7 to 3.8 V, not only MP.
     - blocks device_stress
     - MP is split into MPA and MPB with MPB's gate on VDC2, adiode_p senses X, and every other device that spans AC or VMIN to VDC1 or VMAX has a cascode gated by VDC2.
     - ``regulation`` prints ``stress_v`` over every terminal pair of every sg13_hv device of the flattened macro. It has run at typical, 3.6 V and full loads only (``make long``), where the worst pair reached 3.50 and 3.57 V on two dies. ``start_discharged`` adds a start at 4.5 V (3.57 V).
   * - R2
     - Ending S2 through 0X reopened FW on the same request within a gate delay, so 0.75 nC (75 mV) went into VDC2. A dwell cannot be counted in pol edges while FW is closed.
     - blocks vdc2_ripple
     - A dwell of one carrier period at S2 exit, timed by ``dwell_timer`` from the trimmed bias, with requests ignored until it expires.
     - ``ctrl_bench``, whose rules DWELL_HOLD and DWELL_EXIT check that FW stays armed through the dwell and that the dwell is left only after the timer expires (the planted fault ``dwell_release`` breaks them), and ``load_step_vdc2``.
   * - R3
     - At 3.0 V with both loads full, the ring-up from zero at every S2 episode left MN idle for 17 cycles, so VDC2 fell 70 mV or VDC1 starved.
     - blocks vdc2_ripple at 3.0 V
     - The dwell removes the ring-up from zero, S2 bursts are short and start when reg2 releases, and the VDC1 hysteresis is about 30 mV.
     - ``load_step_vdc2`` and ``load_step_vdc1`` at 3.0 V with VDC1 at full load, and ``regulation`` at 3.0 V. The load steps have run at typical only (73.1 mV, missed, and 1.48 mV, met), and ``regulation`` has not run at 3.0 V.
   * - R4
     - A freewheel event costs more than first estimated, and a FW closing edge taken through the controller leaves tank energy to burn in FW.
     - blocks efficiency at the worst corner
     - pol_comp closes FW through ``driver_fw`` once the controller has armed it half a period earlier. FW's gate charge is counted in the overhead.
     - ``efficiency`` at both temperature ends, and ``overhead_power``. Both have run at typical only (``make long``).
   * - R5
     - A single-threshold active diode releases after the current zero and returns 10 to 35% of the forward charge.
     - loses margin
     - ``adiode_p`` and ``adiode_n`` have an on threshold and a separate, larger off threshold set by R_on, the current slope and the loop delay.
     - The ``adiode_p`` and ``adiode_n`` testbenches print the current at which each switch opens and the forward and reverse charge of a window, and ``efficiency`` prints both per cycle through MP and MN.
   * - R6
     - Means over a fixed window of a short run see part of a VDC1 period, so light-load means read up to 50 mV high and the VDC2 shift is unresolved.
     - blocks vdc2_cross
     - Means are taken over whole regulation periods between comparator edges by ``enkapo.measure``, and the rails start at their targets.
     - ``tests/test_measure.py`` and ``load_step_vdc1``.
   * - R7
     - With k from the resonant formula, the "3.0 V" point ran at 2.37 V, because the bare tank is off resonance at 6.78 MHz.
     - blocks the 3.0 V rows
     - k is solved from the complex receiver tank impedance at 6.78 MHz with the macro's AC capacitance.
     - ``tests/test_coil.py`` holds the idle amplitude within 2% of vac_oc at 3.0, 3.6 and 4.5 V.
   * - R8
     - Two swapped trim legs only reorder the reachable currents, so that planted fault could never fail a row.
     - the fault check would fail
     - The planted faults are an unconnected 16-step trim leg and one rppd segment too many inside ``divider_vdc2``.
     - The ``[[fault]]`` entries ``trim_leg``, which fails ``bias_error``, and ``divider_segment``, which fails the model's own row ``model_vdc2``, in ``signoff/enkapo.toml``.
   * - R9
     - rhigh's corner spread needs more trim range than five bits give.
     - loses margin on bias_error
     - The reference resistor is rppd.
     - ``bias_trim`` at every corner, with the chosen code printed.
   * - S1
     - Reset released before the bias has settled can let an unbiased comparator open FW with the active diodes dead, and the tank then drives AC past 3.6 V. Benches that start from a settled operating point never show this.
     - blocks device_stress
     - ``bias_core`` drives IB_OK once its master current flows, and ``ppfm_ctrl`` holds its reset, with FW forced on, until IB_OK and RST_N are both high. The stress runs must also start with the bias nodes discharged.
     - ``start_discharged`` holds the reference in its zero-current state at time zero and releases RST_N at 50 ns, before the bias is up, at 4.5 V. The rows ``start_hold`` (no arm before IB_OK) and ``start_stress`` judge it, at typical only.
   * - S2
     - At 3.0 V and full loads neither reg1 nor reg2 ends an S2 burst well. reg1 keeps S2 for 15 to 28 cycles while VDC2 falls, and reg2 ends it before MP has conducted.
     - blocks vdc2_ripple at 3.0 V
     - S2 ends when reg1 releases or after six MP conduction windows, whichever comes first, and reg2 is ignored until then. The window count is taken from MP's own conduction pulses, so a burst always delivers whole windows.
     - ``ctrl_bench`` ends bursts both on reg1 and on the window count (coverage S2_END_REG1 and S2_END_WINDOWS). ``load_step_vdc2`` at 3.0 V.
   * - S3
     - Leaving 0X straight into S2, or forcing S3 after a dwell with both rails satisfied, breaks the VDC2 ripple limit at 4.5 V.
     - blocks vdc2_ripple at 4.5 V
     - 0X is always left through S3, and S2 follows only after at least one MN conduction window. A dwell that ends with both rails satisfied keeps FW closed until a request.
     - ``ctrl_bench`` fails every state change outside the sequence, so 0X is left only through S3, and S3 passes to S2 only after an MN window (rule S3_EXIT). ``load_step_vdc2`` at 4.5 V.
   * - S4
     - Once FW is closed pol_comp's input collapses, so a plain gated driver lets FW open again on a few mV of offset, and in reset with pol low FW would be off.
     - loses efficiency
     - ``driver_fw`` is a latch, set by pol while armed or directly by reset, and cleared only when ARM falls.
     - ``driver_fw`` (rows ``drfw_delay`` and ``drfw_edges``) and the model's latch in ``ctrl_bench``. Mismatch samples of the efficiency row are not run.

Defects of the built macro
--------------------------

Runs of the whole receiver and of single blocks at the corners found the defects below. Each has a case in a testbench or a row of the project's own, or stands in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At slow_cold, pol_comp's output latch cannot flip within a half-period, so pol stops 1.16 us after the reset release and the controller, which pol clocks, stays in S3.
     - blocks every row at slow_cold
     - Each side of the latch is a NAND of its VDC2-level input and the other side, so the set PMOS never fights a fully driven pull-down.
     - ``pol_comp`` counts pol edges per period in the S2 and S3 swings at 6.78 MHz (rows ``pol_edges_s2`` and ``pol_edges_s3``) at every corner in CI, and at the eight crossings of ``make crossed``.
   * - D2
     - pol_comp's input p-well follows AC with its n-well on VDC1, so the junction is forward-biased when AC overshoots VDC1 in S2.
     - loses margin
     - The n-well sits on VMAX.
     - ``pol_comp`` holds AC 0.3 V above VDC1 (row ``pol_well``).
   * - D3
     - adiode_p pulses OUT for about 4 ns when it is armed after a long disarm, so MP closes against the full rail at the start of every S2 burst.
     - blocks vdc1_mean on some dies
     - An arm delay of about 30 ns holds OUT low until the comparison legs and loads have settled.
     - ``adiode_p_arm`` (row ``arm_charge``, 20 mismatch samples at each corner).
   * - D4
     - With a time-step cap above 0.2 ns the whole receiver stops with 'timestep too small' at regenerative transitions, and nodes such as VMIN, the driver stacks and the level_up set node floated or were driven past their rails.
     - blocks the run cost, so the regulation rows stay outside CI
     - VMIN, adiode_n's input well, the driver stacks, level_up's set node and adiode_p's p1 have defined states since commit b46a590. The decks now use KLU and run only until each rail they judge has a whole period. Caps of 0.5 and 1 ns with chgtol=1e-16 ran at three corners. Against the 0.2 ns cap with the same chgtol they agree within 1.8 mV and 11 mV of stress, but against the plain 0.2 ns cap the stress moves by 20 to 80 mV, and the chgtol setting alone accounts for that. Since commit 7182fef every whole-receiver deck runs under the 1 ns cap, and a Python bench makes a stopped run again whole under the 0.2 ns cap (8 of 32 runs in the CI run of 7182fef). The regulation bench runs outside CI. The run cost is still over its budget.
     - ``whole_receiver_speed`` in ``signoff/pending`` holds the recorded attempts, and ``make stepcap`` (``runs/stepcap.md``) the cap comparison.
   * - D5
     - At slow_cold, 3.0 V and full loads reg1 asks for the whole 13 us run and VDC1 sinks from 2.96 V to 2.88 V (2.877 V from 10 to 12 us), because the S2 bursts that follow each S3 stretch cannot carry VDC1's load there. The run's operating point had first failed with the trimmed code 30.
     - blocks vdc1_mean at slow_cold
     - The receiver decks start gmin stepping at once (``noopiter``), which finds the operating point. The starving is not fixed yet.
     - ``make long``, point reg_slow_30_full (``runs/long.md``).
   * - D6
     - At fast_hot, 4.5 V and light loads reg1 made no whole period within a 20 us run, so the regulation run gave no VDC1 mean.
     - blocks vdc1_mean at fast_hot
     - Light-load regulation runs last 30 us.
     - ``make long``, point reg_fast_45_light (``runs/long.md``): 3.0199 V.
   * - D7
     - In the drawn bias core, charge stored on the wire between the ready flag's kick switch and its starved leg lifted IB_OK at once when the start-up kick ended, so IB_OK reported the bias up about 20 ns after a start from the zero-current state.
     - blocks the reset hold (case S1)
     - The kick switch moves to the VDC1 side of the starved device.
     - ``start_discharged`` (rows ``start_hold`` and ``start_stress``), which now simulates the extracted core.
   * - D8
     - A receiver whose pol stops switching keeps the controller in the state it was in, because pol is its clock. In S3 with MN armed, VDC2 then charges for as long as VDC1 asks, and MN saw 3.8 V in the slow_cold case of D1.
     - blocks device_stress in a fault
     - ``pol_watch`` resets a leaked hold node on each falling pol edge, so its output rises only when pol has made no falling edge for 1.5 to 3.7 carrier periods (over the corners and 10 mismatch samples). While the controller is in RESET, S3 or S2 it takes that output as a silent pol, sets FW and opens it only while reg2 asks. In the dwell and in 0X the controller holds the detector reset.
     - ``pol_silent`` starts the receiver with pol_comp's bias input cut open in a copy of the top netlist, at 4.5 V and light loads (rows ``silent_stress``, ``silent_vdc1`` and ``silent_vdc2`` at every corner). The fallback sets FW 463 ns after the reset release at typical and 714 ns at slow_cold. At fast_hot leakage still biases pol_comp and pol makes about 2.3 edges a microsecond, so the fallback comes only after 1.19 us. The rails stay within 2.957 to 3.067 V and 1.183 to 1.224 V (``signoff sim`` of this tree, before the CI run). ``pol_watch`` holds the block's own rows, among them its hold margin with a 70 % duty pol, which misses at fast_hot (pending).
   * - D9
     - At fast_hot the rail comparators chatter at the upper trip point on a slow ramp, and some mismatch dies never switch back, so the regulation of both rails depends on the rate at which the rail moves.
     - blocks vdc1_mean and vdc2_mean at fast_hot
     - The two steering switches of the hysteresis slice take their gate from the inverse of OUT, an NMOS to the left and a PMOS to the right, so they are never on together and cannot tie the loads at the inverter threshold. Two edges at every corner over 10 mismatch samples and at fast transistors, 85 C and 2.88 V, with 21 to 28 mV of hysteresis on VDC1 and 9 to 12 mV on VDC2 at the nominal dies (``signoff sim`` before commit f23adfd; over the mismatch samples 15.2 to 34.0 and 7.9 to 15.0 mV). A Schmitt trigger, tried first, made the whole receiver's operating point fail.
     - ``ppfm_comp`` counts edges on slow ramps and on ramps with carrier-rate ripple at every corner (rows ``reg1_edges_slow``, ``reg2_edges_slow``, ``reg1_edges_ripple`` and ``reg2_edges_ripple``, and ``reg_edges_hot_low`` at the crossing), with trip centres over 10 mismatch samples a corner.
   * - D10
     - After each MP window VMAX sagged about 0.4 V while driver_p charged GPA, so MPA stayed weakly on and conducted back from VDC1. At fast_hot this returned up to half of a window's charge.
     - loses efficiency, blocks vdc1_mean on weak dies
     - The VMAX reservoir is 60 pF.
     - ``adiode_p`` runs adiode_p, driver_p and the power stage in the S2 swing with a real tank (rows ``adp_reverse`` and ``adp_open_current``).
   * - D11
     - Every fast comparator is about twice as slow as the plan allows: adiode_n with driver_n closes MN 3.1 to 3.6 ns after AC crosses GND, and adiode_p 2.4 to 2.9 ns after X crosses VDC1. The release currents that slow ramps had put at -38 mA (adiode_n, fast_hot) come out at -2.7 to +0.1 mA with a real tank, and adiode_p still opens early at fast_hot: +11 mA with two firings a window before its load gate got a capacitor, +7.12 mA and one firing with it (CI run of f23adfd).
     - loses efficiency, blocks the comparator rows
     - Not fixed.
     - ``adiode_n`` and ``adiode_p`` run each comparator with its driver, the power stage and a tank in its state at 3.0 and 4.5 V coupling, at every corner (rows ``adn_*`` and ``adp_*``), and at the eight crossings of ``make crossed``.
   * - D12
     - VDC2 ripple at 4.5 V is 108 mV, almost twice the 60 mV allowed. The model fitted at typical gives 91 mV there, and 68 mV with a rail comparator of 50 ns instead of the fitted 226 ns, because S3 lifts VDC2 at about 150 mV/us at 4.5 V. The rest comes from the S2 bursts, during which MN is idle, and from the ring-up after 0X.
     - blocks vdc2_ripple
     - Not fixed. A comparator twice as fast needs four times its current, and shorter S2 bursts starve VDC1 at 3.0 V.
     - ``load_step_vdc2`` in ``make long`` and the model (``model/fit.py``), as recorded in ``signoff/pending``.
   * - D13
     - The worst device stress of the whole receiver, 3.30 to 3.50 V, falls on adiode_p's inner devices and on the output stage of the FW arm's level_up. The row's limit of 3.6 V is met, but a design margin down to 3.4 V is not.
     - loses margin
     - Not fixed.
     - ``regulation`` prints the worst device by name (``make long``), and ``pol_silent`` and ``start_discharged`` hold their own stress rows in CI.
   * - D14
     - The power_stage testbench printed a stress figure that its own stimulus set (AC from -0.8 V to 3.2 V against GND), so the figure said nothing about the circuit.
     - no effect on silicon
     - The testbench now measures the on-resistance of MPA with MPB, of MN and of FW with each gate where its driver puts it, and the leakage with AC held above VDC1 and below GND.
     - ``power_stage`` (rows ``ron_mp``, ``ron_mn``, ``ron_fw``, ``stage_leak_high`` and ``stage_leak_low``).
   * - D15
     - After each MN window, while AC rises from GND to the threshold of XSD, neither VMIN selector conducts and VMIN follows AC through the drain junctions of MN and FW, up to about 0.3 V. The sources of MN and FW are then forward-biased against their p-wells by that much, and the whole-receiver runs are most fragile there.
     - loses margin
     - Not fixed. XSH holds VMIN through about 2 MOhm only.
     - Seen in a load-step run at typical, 3.0 V (doc/failures.rst). No row judges VMIN yet (pending note vmin_selector).
   * - D16
     - A 30 us regulation run at typical stopped with 'timestep too small' at the falling pol edge after a 0X exit: FW opened in 6 ns at 8.320 us, VMIN and GN rose to 0.17 V, and the tank rang up from rest with AC swinging 0.1 V around VDC2. Under the plain 0.2 ns cap the regulation run at typical, 3.6 V and full loads also stopped at 4.74 us in MN's isolbox, twice on the same deck, after an earlier run of the same netlist had passed.
     - blocks every whole-receiver row
     - The whole-receiver decks add chgtol=1e-16 to the 0.2 ns cap, so the truncation error sees the few fC of a regenerative edge. The deck that stopped at 4.74 us then ran to its end. A bench whose transient stops fails, and names the stop. The setting misses the agreement of a step-control change: against the plain 0.2 ns cap it moves VDC1 by 8.4 mV at typical and the stress by 20 to 80 mV (``make stepcap``), so the stress row's margin is read with that spread in mind.
     - ``zx_exit`` starts in 0X with the rails above their trip points and leaves it on a request, at 3.0 and 4.5 V at every corner (rows ``zx_exit_pol`` and ``zx_exit_stress``).
   * - D17
     - The efficiency and load-step benches ran at trim code 15 at every corner, while the trim picks code 2 at fast_hot and 30 at slow_cold, so their bias currents were up to 30 % off the trimmed ones.
     - blocks vdc2_ripple, vdc2_cross, efficiency and overhead_power
     - Every whole-receiver bench that holds a row of the specification runs the production trim search for its corner and die first, and prints the code it used.
     - ``load_step_vdc2``, ``load_step_vdc1`` and ``efficiency`` in the sign-off (figure ``trim_code``).
   * - D18
     - At slow_cold VDC1 starves at 3.6 V as well as at 3.0 V. With full loads reg1 asks for the whole of a 12 us regulation run under each of three step controls (VDC2 1.198 to 1.199 V). In the CI run of commit 3d3d0a4 the efficiency bench at 3.6 V and full loads found no whole VDC1 period in 13 us at slow_cold and at fast_hot, at -20 and 85 C alike. At fast_hot it is not starving: reg1 keeps asking while VDC1 climbs to 3.03 V, because reg1's upper trip point sits high there (case D9), so one VDC1 period outlasts the run.
     - blocks vdc1_mean and efficiency at slow_cold and fast_hot
     - Not fixed. The S2 bursts after each S3 stretch cannot carry VDC1's load at slow_cold, and reg1 is case D9 at fast_hot.
     - ``efficiency`` in the sign-off at slow_cold (-20 and 85 C), and ``make stepcap`` (``runs/stepcap.md``).
   * - D19
     - In the first ring-up after the reset, AC's trough barely passes GND (-26 mV at typical, 3.6 V, full loads), and MN closes about 4 ns later as AC turns back up. The window does not release at the off threshold, because AC never went below it, so MN conducts backwards from VDC2 to GND for about 16 ns and VDC2 and VDC1 drop 22.5 mV in 20 ns. Every later MN window, the ring-ups after 0X included, drops VDC2 by 4.2 mV in 20 ns at most.
     - loses charge at start-up
     - Not fixed. adiode_n's window latch needs a release for a window that opened on a trough shallower than its off threshold.
     - Read from the rails, AC and the gates of the efficiency run at typical, 3.6 V, full loads (largest VDC2 drop in any 20 ns window). In the CI run of commit c2398e6, with the tanks started rung up, it comes at 1.333 us: AC's trough reaches -13 mV, MN closes as AC turns back up and conducts backwards for about 12 ns, both rails drop 19.3 mV in 20 ns, and VMIN then follows AC up to 0.28 V (case D15). No row judges it.

   * - D20
     - Outside the dwell the silent-pol watch let the dwell timer restart itself on each expiry, so the controller and the timer switched about 27 times a microsecond at times of their own. In side-by-side scratch runs of the first 3 us of the typical deck, with the controller's start term for the watch tied low in a copy (made by hand, not kept in runs/), the restarts cost 14 % of the Newton iterations under the 0.2 ns cap and 25 % under a 1 ns cap.
     - blocks every whole-receiver row in CI through their run cost
     - ``pol_watch`` (case D8) watches pol without an edge of its own while pol switches, and the dwell timer runs only in the dwell.
     - ``pol_watch`` at every corner with 10 mismatch samples (rows ``pol_watch_*``), ``ctrl_bench`` (fallback rules with the watch's detection time) and ``pol_silent``.
   * - D21
     - Every whole-receiver run started with both tanks at rest. The ring-up took about 1 us, both rails sagged (VDC1 by 70 mV and VDC2 by 56 mV at typical, 3.6 V, full loads), and the means waited for the first whole period after 2 us, so a full-load run lasted 10 to 12 us.
     - blocks every whole-receiver row in CI through their run cost
     - The transmitter starts in its steady state, and L_RX carries the peak current of an S2 window's swing through the operating point and the reset, with FW closed as at the end of a dwell. The means count whole periods from 0.5 us, and the load steps from 2 us, where VDC1 has reached its band. ``start_discharged`` and ``zx_exit`` still start from rest, because the ring-up is what they judge. In the CI run of commit c2398e6 the full-load runs still lasted 11 to 12 us, because VDC1's first whole period ends there, and only the fast_hot light-load runs got shorter (17.5 against 21.5 us at 4.5 V in ``make stepcap``).
     - Every whole-receiver bench of the sign-off. ``test_coil`` keeps the transmitter's open-circuit amplitude.
   * - D22
     - From 0 V rails, a ramp-dragged IB_OK released the reset unbiased; MN shorted VDC2 and latched.
     - blocks power-up
     - IB_OK compares master with reference current; ``bias_ready`` reads it at half VDC1 and holds the arms.
     - ``power_up``
