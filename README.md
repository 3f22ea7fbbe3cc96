# Enkapo

Enkapo is a hard macro for IHP SG13G2. It is a single-stage, dual-output regulating voltage doubler that receives 6.78 MHz inductive power for a battery-free implanted sensor chip and regulates its 3.0 V (VDC1) and 1.2 V (VDC2) rails. The bias current has a 5-bit production trim.

The technique is parallel pulse-frequency modulation. A parallel L_RX C_RX tank sits between the pad AC and VDC2. MP charges VDC1 from AC, MN clamps AC to GND and charges VDC2, and the freewheel switch FW shorts the tank when both rails are satisfied. Two hysteresis comparators tell a small controller on VDC2 which rail needs charge, and the controller arms one switch at a time. Every switch edge comes from a comparator through a gated driver, so the controller only arms and never times a switch. The bias core reports its currents up on IB_OK, which compares a fraction of the master current with the reference. Until IB_OK passes half of VDC1, the controller stays in its reset with FW closed and no arm of MP, MN or FW reaches its driver, whatever the level shifters hold while VDC2 is too low for them.

VDC1 and VDC2 must be precharged before the field reaches the coil. The receiver does not start from empty rails, and the tank then drives sg13_hv devices beyond their 3.6 V rating. After a loss of the field long enough for VDC2 to sag well below its band, the receiver can stay off when the field returns, until the rails are precharged again.

```
            TX coil --k-- L_RX 540 nH (Q 40) || C_RX 1 nF
                          |                        |
   VDC1 --C_O1 10n--+     AC                       VDC2 --C_O2 10n-- GND
                    |     |
                    +-----+-- MP: MPA (switch) + MPB (gate on VDC2) --> VDC1
                          +-- MN (isolated p-well) --> GND
                          +-- FW (isolated p-well) --> VDC2
   adiode_p: X vs VDC1    adiode_n: AC vs GND    pol_comp: AC vs VDC2
   reg1: VDC1/5 vs VREF   reg2: VDC2/2 vs VREF   bias_core on VDC1 -> comparator bias, IMON, IB_OK
   bias_ready: IB_OK at half of VDC1 -> reset hold of ppfm_ctrl, hold of the MP, MN and FW arms
   ppfm_ctrl on VDC2: pol clock, reg1/reg2 in, arm_p/arm_n/arm_fw out, dwell timer, pol_watch
```

## Pins

| pin | function |
|---|---|
| AC | tank connection, swings from about -0.7 V to 3.1 V at typical and 3.6 V coupling, and further at the corners |
| VDC1 | 3.0 V rail, 10 nF to VDC2 off chip |
| VDC2 | 1.2 V rail and the tank's other end, 10 nF to GND off chip |
| GND | ground |
| VREF | 0.6 V reference from the chip |
| TRIM0 to TRIM4 | bias trim code, VDC2 logic levels, 15 is nominal |
| RST_N | reset, VDC2 logic level, active low (FW on, MP and MN off); the macro holds its own reset until the bias is up, so RST_N may follow VDC2 |
| IMON | bias monitor current (1 uA at the trimmed point) to a test pin |

## Results

The figures below come from four kinds of runs. CI runs `signoff run` on `signoff/enkapo.toml` and `signoff/bias_core.toml`. CI figures here are from the CI run of commit f23adfd (36 minutes of wall time on 8 cores, 28 of them in the spec check of `signoff/enkapo.toml`), whose netlists are this tree's, except the three regulation rows and the power-up rows. The regulation bench runs 54 times over corners, coupling, load and mismatch and took 44,509 s of CPU in the CI run of commit c2398e6, which lasted 181 minutes, so it now runs outside CI (`make regulation`, `runs/long.toml`) and its figures below are from that run of c2398e6 under the 0.2 ns cap, on the netlists before the power-up mend. The power-up rows are from the CI run of commit 69455a6, on the same netlists, because in the run of f23adfd the power-up deck still began from a computed operating point, which at fast_hot put VMIN at -1.08 V and gave 5.68 V of stress (`doc/failures.rst`); the deck now starts from every node at 0 V. Every whole-receiver bench runs until each rail it judges has a whole regulation period after 0.5 us (the load steps after 2 us, where VDC1 has reached its band, and the power-up after the field comes at 2 us), and prints its CPU seconds per simulated microsecond. `make stepcap` (`runs/stepcap.md`) holds the regulation bench under three step controls at one condition a corner. The real-number model gives the coupling and load sweeps (`make model` in the CI clone of commit 4ad8b25, `runs/model.md`), and its figures say so. `doc/datasheet.rst` is generated from the CI run of commit fd0132f and those sweeps. Every bench simulates the extracted bias core.

The whole-receiver decks start with both tanks rung up (`benches/include/rung_up.sp`): the transmitter in its steady state and L_RX carrying the peak current of an S2 window's swing through the reset, as a dwell leaves it. `power_up` instead charges the rails from 0 V on a supply and starts the transmitter from rest (`benches/include/power_up.sp`). They run under the 1 ns cap with chgtol=1e-16, which agreed with the 0.2 ns cap within 1.6 mV and 6.4 mV of stress at one condition a corner and cost 31 to 53 % less (`make stepcap` on commit ab0d9e8). A run that stops with "timestep too small" under it is made again whole under the 0.2 ns cap. In the CI run of f23adfd 11 of the 41 whole-receiver runs of the Python benches did so, and one, load_step_vdc1 at fast_hot and 3.0 V, failed again under the 0.2 ns cap. The typical deck runs under the 1 ns cap alone (`make typical` on the tree of 7182fef: 43.0 s of CPU a simulated us with nothing beside it, 2.9956 and 1.2074 V; 19.9 s/us with seven other runs beside it in the CI run of f23adfd).

### Rows of the specification

| row | limit | figure | worst corner and conditions | run |
|---|---|---|---|---|
| typical_vdc1 | 2.88 to 3.12 V | 3.0014 V, met | typical, 3.6 V, full loads | CI, typical |
| typical_vdc2 | 1.152 to 1.248 V | 1.1952 V, met | typical, 3.6 V, full loads | CI, typical |
| vdc1_mean | 2.88 to 3.12 V | missed: with full loads VDC1 stays below its band at slow_cold at 3.0 and 3.6 V and at fast_hot at 3.0 V; not judged in CI; in the CI run of c2398e6 18 of 54 points had no whole VDC1 period in the run, so no mean (full loads at 3.0 V at every corner, at 3.6 V at slow_cold and fast_hot and on one die at typical, light loads at fast_hot, 3.0 V on two dies), and 2.9926 to 3.0497 V at the other 36 | slow_cold, fast_hot and typical, 3.0 V, full loads | regulation, CI run of c2398e6 |
| vdc2_mean | 1.152 to 1.248 V | not judged in CI; 1.1652 to 1.2191 V, met at all 54 points in the CI run of c2398e6 | slow_cold, 3.0 V, full loads, die 2 | regulation, CI run of c2398e6 |
| device_stress | 3.6 V | not judged in CI; 3.529 V, met at all 54 points in the CI run of c2398e6 (adiode_p's inner devices, design review D13) | fast_hot, 3.6 V, light loads, die 1 | regulation, CI run of c2398e6 |
| vdc2_ripple | 60 mV | 87.0 mV, missed at every point (76.6 to 87.0 mV); the window from 2 us takes in VDC2's dip while VDC1 climbs into its band after the rung-up start | typical, 4.5 V | CI, load_step_vdc2 |
| vdc2_cross | 10 mV | 12.0 mV, missed (0.3 to 9.0 mV at four other points); at fast_hot 3.0 V the run stopped under both step caps, so no figure | slow_cold, 3.0 V; fast_hot, 3.0 V | CI, load_step_vdc1 |
| efficiency | 60 % | 47.5 % at typical, 48.1 % at -20 C, 48.0 % at 85 C, 52.6 % at fast_hot -20 C, missed (controller's 6.8 uW counted); no whole VDC1 period in the 13 us run at slow_cold and at fast_hot 85 C, so no figure there | typical 27 C; slow_cold and fast_hot 85 C | CI, efficiency |
| efficiency_typical (stretch) | 75 % | 47.5 %, missed | typical, 3.6 V, full loads | CI, efficiency |
| overhead_power | 200 uW | 276.5 uW, missed | typical, 3.6 V, full loads | CI, efficiency |
| bias_error | 5 % | 2.46 %, met (0.36 to 2.46 % over 60 dies) | fast_hot, 27 C | CI, bias_trim |
| bias_startup | 10 us | 2.49 us, met | slow_cold | CI, bias_startup |
| bias_loop | 0.8 | 0.378, met | fast_hot | CI, bias_loop |
| bias_line_step (stretch) | 2 % | 238 %, missed (131 to 238 %) | slow_cold | CI, bias_step |
| model_agreement | 2 % | 1.27 %, met (0.38 to 1.27 %) | slow_cold, 3.6 V, full loads | CI, model |
| ctrl_bench | 0 failures | 0, met | Icarus | CI, ctrl_bench |
| ctrl_reset | 0 unknowns | 0, met | Icarus | CI, ctrl_bench |
| ctrl_setup_slack | 0 ns or more | 6.40 ns, met | slow standard cells, 5 % derate | CI, ctrl_flow |
| ctrl_hold_slack | 0 ns or more | 0.177 ns, met | fast standard cells, 5 % derate | CI, ctrl_flow |
| ctrl_route | 0 | 0, met | stock OpenROAD flow | CI, ctrl_flow |

With full loads at 3.0 V, and at 3.6 V at slow_cold and fast_hot, reg1 asks for the whole 12 us run and VDC1 makes no whole period, so those points have no mean; at slow_cold at 3.0 and 3.6 V and at fast_hot at 3.0 V VDC1 stays below its band (`doc/design_review.rst`, cases D5, D9 and D18). The VDC2 ripple at 4.5 V is mostly set by the delay of reg2 and by the S2 bursts (case D12). `signoff/pending` lists every open row with its reason.

### Rows of the project's own

| rows | limit | figure | worst corner | run |
|---|---|---|---|---|
| start_stress, start_hold | 3.6 V, 0 ns or more | 3.479 V and 0.50 ns, met (bias_ok at 0.441 us) | typical, 4.5 V, bias discharged, RST_N at 50 ns | CI, start_discharged |
| power_up_vdc1, power_up_vdc2, power_up_stress, and the same on two dies | 2.88 to 3.12 V, 1.152 to 1.248 V, 3.6 V | 2.945 to 2.984 V, 1.188 to 1.198 V, 3.453 V, met at every corner on the nominal die and two dies (bias_ok 1.8 to 2.2 us after the field) | typical die 1 (VDC1), typical nominal (VDC2), fast_hot die 2 (stress), 4.5 V, full loads | CI of 69455a6, power_up |
| silent_stress, silent_vdc1, silent_vdc2 | 3.6 V, 3.12 V, 1.248 V | 3.366 V, 3.016 V, 1.24411 V, met, with 3.9 mV left on VDC2 | fast_hot, 4.5 V, light loads, pol_comp's bias cut | CI, pol_silent |
| model_vdc2 | 1.152 to 1.248 V | 1.2000 to 1.2034 V, met | every corner | CI, model_fit |
| zx_exit_pol, zx_exit_stress | 0 periods, 3.6 V | 0 periods without a pol edge in the first 1.5 us after the exit, 3.406 V, met | fast_hot, 4.5 V (stress), every point (pol) | CI, zx_exit |
| arm_charge | 1 pC | 0 pC, met (60 samples) | every corner | CI, adiode_p_arm |
| pol_edges_s2, pol_edges_s3 | exactly 2 a period | 2 and 2, met | every corner | CI, pol_comp |
| pol_delay_s2, pol_delay_s3 | 2.5 ns | 3.40 and 3.95 ns, missed | fast_hot, mismatch | CI, pol_comp |
| pol_rail, pol_well, pol_power | 100 mV, 1 nA, 28 uW | 71.5 mV, 0.11 pA, 22.5 uW, met | slow_cold, fast_hot | CI, pol_comp |
| adn_edges, adn_open_current, adn_reverse, adn_disarmed | 2, 5.6 mA, 5 %, 0 | 2, -2.68 mA, 3.53 %, 0, met | slow_cold | CI, adiode_n and adiode_p |
| adn_delay | 1.5 ns | 3.55 ns, missed | slow_cold | CI, adiode_n |
| adp_edges, adp_reverse | 2, 5 % | 2, 3.67 %, met | every corner, slow_cold | CI, adiode_p |
| adp_delay, adp_open_current | 1.5 ns, 5.6 mA | 2.94 ns, +7.12 mA, missed | fast_hot | CI, adiode_p |
| adp_reverse_fast_cold, adp_open_current_cold_high | 5 %, 5.6 mA | 3.92 %, -4.81 mA, met | ff at -20 C; ss at -20 C with VDC1 at 3.12 V | CI, adiode_p |
| reg1_edges_ripple, reg2_edges_ripple | exactly 2 | 2 and 2, met | every corner | CI, ppfm_comp |
| reg1_edges_slow, reg2_edges_slow, reg_edges_hot_low | exactly 2 | 2, 2 and 2, met | every corner, and ff at 85 C with VDC1 at 2.88 V | CI, ppfm_comp |
| reg1_hysteresis, reg2_hysteresis | 15 to 45 mV, 5 to 15 mV | 21.2 to 27.7 and 8.9 to 11.6 mV, met | slow_cold (lowest), fast_hot (highest) | CI, ppfm_comp |
| reg1_center, reg2_center | 2.97 to 3.03 V, 1.188 to 1.212 V | 5 and 8 of 30 dies outside, missed (2.9716 to 3.0643 V, 1.1964 to 1.2194 V) | fast_hot, mismatch | CI, ppfm_comp |
| dwell_period | 132.75 to 162.25 ns | 111.6 to 183.1 ns, missed | fast_hot, slow_cold | CI, dwell_timer |
| pol_watch_detect_low, pol_watch_detect_high, pol_watch_detect_watch | 184 to 590 ns | 266 to 553, 216 to 448 and 215 to 513 ns, met over 10 dies a corner | fast_hot (shortest), slow_cold (longest) | CI, pol_watch |
| pol_watch_switching_30, pol_watch_switching_70, pol_watch_resume | 0, 0 and 1 edge | 0, 0 and 1, met | every corner | CI, pol_watch |
| pol_watch_hold_margin | 50 mV | 49.0 mV, missed (70 % duty pol) | fast_hot, die 6 | CI, pol_watch |
| pol_watch_clear, pol_watch_supply, pol_watch_rail | 20 ns, 300 nA, 200 mV | 1.9 ns, 190 nA, 117 mV, met | slow_cold, fast_hot, slow_cold | CI, pol_watch |
| drp_delay, drn_delay, drfw_delay | 1.5, 1.5, 2.5 ns | 0.64, 1.67, 1.09 ns (driver_n missed) | slow_cold | CI, driver benches |
| drp_charge, drn_charge, drfw_charge | 4, 3, 26 pC | 8.95, 10.0, 47.4 pC, missed | fast_hot | CI, driver benches |
| lvu_delay, lvd_delay and edges | 5 ns, 2 edges | 1.08 and 0.51 ns, met | slow_cold | CI, level shifters |
| divider ratios and currents | 0.25 %, 1.5 to 2.5 uA | met over 10 dies a corner | every corner | CI, dividers |
| ron_mp, ron_mn, ron_fw, stage leaks | 8.4, 3.6, 0.6 Ohm, 1.5 uA | 6.55, 2.68, 0.380 Ohm, 0.65 uA, met | slow_cold, fast_hot | CI, power_stage |
| bias_error_drawn | 5 % | 1.49 %, met | typical, 10 dies, drawn core alone | CI, bias_core.toml |

The planted faults are caught in CI: an unconnected 16-unit trim leg fails bias_error (12.7 % at slow_cold), one rppd segment too many in divider_vdc2 fails the model's own row (1.495 V), a request that releases FW during the dwell fails ctrl_bench (14 failures), and a dropped mirror finger fails LVS of the drawn core.

The extracted bias core moves more on a VDC1 step than the schematic did (the stretch row bias_line_step, 240 % against 43.5 % on the schematic in the CI run of commit 358f072), because its cascode gate and master nets couple to other nets through the wiring.

`make crossed` runs every block bench once at eight crossings of process, temperature, supply and passives beyond the three sign-off corners, and at the supply or temperature of each row that names its own. The record in `runs/crossed.md` was made on the netlists of commit f23adfd, which are this tree's (24 minutes on 8 cores). At every crossing ppfm_comp makes two edges on both ramps, and adiode_p returns at most 4.40 % of its forward charge (slow transistors, -20 C, VDC1 at 3.12 V) since its load gate has a capacitor; the rows reg_edges_hot_low, adp_reverse_fast_cold and adp_open_current_cold_high keep in CI the crossings where those blocks had failed before these mends. The adiode_n bench's operating point, which failed at slow transistors with VDC1 at 3.12 V, converges with a 10 pS gmin, and the row adn_reverse_cold_high keeps that case in CI. The misses at the crossings are those of the sign-off corners: adiode_n and adiode_p are slowest at slow transistors and 85 C (4.41 and 3.27 ns), driver_n takes 1.76 ns there, adiode_p opens at +7.12 mA at fast transistors and 85 C, the drivers' charge is highest at fast transistors with slow passives, and the dwell spans 112 to 181 ns.

### Model and controller

The real-number model (`model/enkapo.sv`) runs the coupled tanks as their state equations, each switch as its on-resistance behind its comparator's thresholds and delays, the rails with their capacitors and loads, and `rtl/ppfm_ctrl.sv` itself in Icarus. `model/fit.py` takes the divider ratios, the rail comparators' trip points, hysteresis and delay, the switches' on-resistances, the dwell period and pol's delay from block simulations at the corner. The active diodes' thresholds and delays, the drivers' delays and the overhead current are still the plan's values. At 3.6 V and full loads the model's VDC2 mean agrees with the transistors within 0.58 % at every corner (CI). pol_watch enters the model as its detection time, 360 ns, the pol_watch bench's figure at typical. Fitted at typical, the model gives 91.4 mV of VDC2 ripple at 4.5 V and 73.1 mV at 3.0 V in the load step, against 108.2 and 73.9 mV on the transistors in the older `make long` run (netlists of 26e8e90, code 15). The load step of CI, which now trims and starts its step 1.5 us after the settling time, gives 86.4 and 78.7 mV at typical. The sweeps of `make model` (`runs/model.md`) show VDC1 without a whole period at 2.5 and 2.75 V coupling with full loads, and both rails inside their bands from 3.0 to 5.0 V and for each load from 0.2 to 2 times full. These sweep figures are the model's.

The controller's self-checking testbench (`tb/ctrl_bench.sv`) runs it in the model at 6.78 MHz through every state change, the fallback on a silent pol included, and its reset test drives every input from X. `make ctrl` takes it through the stock OpenROAD flow on ihp-sg13g2 and reports 6.80 uW at 6.78 MHz with the activity of its own sequence in the model. A silent pol is reported by `pol_watch`, a leaked hold node that each falling pol edge resets, so the controller and the dwell timer make no edge of their own while pol switches.

### Where the power goes

The efficiency bench writes a loss table over one whole VDC1 period, every part a mean over the same window. In the CI run of commit f23adfd at typical, 3.6 V, full loads and 27 C (trim code 15), the window is 5.53 us long:

| part | uW |
|---|---|
| tank power | 1060.9 |
| load power | 595.2 |
| energy stored in C_O1 and C_O2 | -88.5 |
| MPA conduction | 9.7 |
| MPB conduction | 4.3 |
| MN conduction | 32.2 |
| FW conduction (3 closings in 5.53 us) | 232.8 |
| VMAX selector | 18.0 |
| VMIN selector | 7.0 |
| driver_p from VDC1 | 2.2 |
| driver_p from VMAX | 23.2 |
| driver_n | 43.5 |
| driver_fw | 70.2 |
| bias_core, with the bias currents it sends to the comparators | 47.1 |
| comparators and shifters on VDC1 | 83.0 |
| timer, pol_watch and shifters on VDC2 | 0.5 |
| not accounted for | -19.6 |

The parts add up to the tank power less the load and the stored energy within 3.5 % of the losses, which misses the 3 % we aim at. Each switch's part is the mean of the magnitude of its drain-source voltage times its channel current, and each supply part is the trunk current times its rail. FW still burns the most, about 0.43 nJ at each closing. The rails hold 0.49 nJ less at the end of the window than at its start, because the window runs between reg1's edges and VDC2 is not at the same phase of its own period there; the efficiency figure counts that against the load power. The controller's 6.8 uW from its routed netlist (`make ctrl`) is not in the table. It is added to the overhead (276.5 uW) and to the tank power in the efficiency figure, 47.5 % (47.8 % without it, and 55.7 % if the stored energy were left out). In the CI run of fd0132f, before the rail comparators' steering was mended, the same point gave 51.2 % over a 6.34 us window with 0.3 uW stored.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the whole receiver at 27 C with the coupled coil model, both loads and the controller in the loop, which takes 5 to 15 minutes on one core (12 us of simulated time at 43.0 s of CPU a simulated us alone on the machine, and 53.0 s with seven other runs beside it in the CI run of 7182fef). The second installs the Python packages, builds everything from source, runs the tests and signs off every configuration.

```
make typical
bash .ci/run
```

Other targets are `make trim SEED=3` (one mismatch die trimmed at 27 C), `make layout` (the drawn bias core, its DRC, LVS and extraction), `make ctrl` (the controller through the stock OpenROAD flow), `make model` (the model fitted at typical and swept over coupling and load, recorded in `runs/model.md`), `make datasheet` (`doc/datasheet.rst` and its plots from a sign-off run and `runs/model.csv`), `make regulation` (the regulation bench at every point and sample of its rows under the 1 ns cap, recorded in `runs/regulation.md`, which has not been run yet), `make long` (single whole-receiver points outside CI, recorded in `runs/long.md`), `make stepcap` (the regulation bench under three step controls at one point a corner, recorded in `runs/stepcap.md`), `make crossed` (every block bench at the crossed corners, recorded in `runs/crossed.md`), `make test` and `make signoff`.

The project needs these tools on the machine: ngspice 45 with the Icarus co-simulation library, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout with its Python module, Magic, Netgen, Python 3 with NumPy, Matplotlib and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. The last line that `signoff run` prints is its verdict, and only `SIGNOFF PASS` means that everything is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one hand-written subcircuit a block, and the top `enkapo` |
| `layout/` | the script that draws the bias core with the PDK's PCells, and its PNG view |
| `rtl/` | the controller `ppfm_ctrl`, run in ngspice through d_cosim |
| `tb/` | the controller's self-checking testbench around the model, and its reset test |
| `model/` | the real-number model of the receiver and its fit from block simulations |
| `flow/` | the controller's script through the stock OpenROAD flow, its constraints and activity stimulus |
| `benches/` | testbenches of the specification rows, `blocks/` for each block at the carrier rate, `include/` for the coil model and the receiver bench |
| `enkapo/` | product code: trim procedure, rail measurements, whole-receiver benches, the controller bench's runner |
| `runs/` | records of the runs outside CI (`make regulation`, `make long`, `make stepcap`, `make crossed`, `make model`) |
| `tests/` | unit tests of the product code and the coil model |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet and its generator, design review, design failure notes and the layout view |

## Layout

The bias core is drawn by `layout/bias_core.py` from the PDK's own PCells. The reference sinks and the trim units share four interdigitated rows, the output mirrors sit in one well between dummies with their matched rsil source resistors, and every port is labelled on Metal4. Its own configuration `signoff/bias_core.toml` checks DRC, LVS and the extraction, holds the row `bias_error_drawn` on the extracted core alone, and plants a dropped mirror finger that LVS must catch. Every bench of `signoff/enkapo.toml` simulates the extracted core.

![bias core layout](doc/bias_core_layout.png)
