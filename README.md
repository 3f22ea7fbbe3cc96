# Enkapo

Enkapo is a hard macro for IHP SG13G2. It is a single-stage, dual-output regulating voltage doubler that receives 6.78 MHz inductive power for a battery-free implanted sensor chip and regulates its 3.0 V (VDC1) and 1.2 V (VDC2) rails. The bias current has a 5-bit production trim.

The technique is parallel pulse-frequency modulation. A parallel L_RX C_RX tank sits between the pad AC and VDC2. MP charges VDC1 from AC, MN clamps AC to GND and charges VDC2, and the freewheel switch FW shorts the tank when both rails are satisfied. Two hysteresis comparators tell a small controller on VDC2 which rail needs charge, and the controller arms one switch at a time. Every switch edge comes from a comparator through a gated driver, so the controller only arms and never times a switch.

```
            TX coil --k-- L_RX 540 nH (Q 40) || C_RX 1 nF
                          |                        |
   VDC1 --C_O1 10n--+     AC                       VDC2 --C_O2 10n-- GND
                    |     |
                    +-----+-- MP: MPA (switch) + MPB (gate on VDC2) --> VDC1
                          +-- MN (isolated p-well) --> GND
                          +-- FW (isolated p-well) --> VDC2
   adiode_p: X vs VDC1    adiode_n: AC vs GND    pol_comp: AC vs VDC2
   reg1: VDC1/5 vs VREF   reg2: VDC2/2 vs VREF   bias_core on VDC1 -> comparator bias, IMON
   ppfm_ctrl on VDC2: pol clock, reg1/reg2 in, arm_p/arm_n/arm_fw out, dwell timer
```

## Pins

| pin | function |
|---|---|
| AC | tank connection, swings from about -0.7 V to 3.1 V |
| VDC1 | 3.0 V rail, 10 nF to VDC2 off chip |
| VDC2 | 1.2 V rail and the tank's other end, 10 nF to GND off chip |
| GND | ground |
| VREF | 0.6 V reference from the chip |
| TRIM0 to TRIM4 | bias trim code, VDC2 logic levels, 15 is nominal |
| RST_N | reset, VDC2 logic level, active low (FW on, MP and MN off) |
| IMON | bias monitor current (1 uA at the trimmed point) to a test pin |

## Results

The figures below come from two kinds of runs. CI runs `signoff run` on `signoff/enkapo.toml` and `signoff/bias_core.toml` (the CI rows below are from the CI run of commit b0507a5, 19 minutes of wall time on 8 cores). A whole-receiver run costs 62 to 71 s of CPU per simulated microsecond by ngspice's own count with several runs at once on 8 cores (65.6 s for the typical testbench in that CI run, 52 to 71 s in `make long`), so the regulation, load-step and efficiency benches run outside CI through `make long`. `runs/long.md` keeps that record, failures included, one run a point without mismatch, from the netlists of commit b46a590 (the regulation points at slow_cold and fast_hot with the receiver decks of commit 19577ec). Every bench simulates the extracted bias core.

| row | limit | figure | corner and conditions | run |
|---|---|---|---|---|
| typical_vdc1 | 2.88 to 3.12 V | 3.0046 V, met | typical, 3.6 V, full loads | CI, typical |
| typical_vdc2 | 1.152 to 1.248 V | 1.2040 V, met | typical, 3.6 V, full loads | CI, typical |
| start_stress (own row) | 3.6 V | 3.439 V, met | typical, 4.5 V, bias discharged, RST_N released at 50 ns | CI, start_discharged |
| start_hold (own row) | 0 ns or more | 0.55 ns, met (IB_OK at 0.223 us) | the same start | CI, start_discharged |
| arm_charge (own row) | 1 pC | 0 pC, met (60 samples) | every corner, 20 mismatch samples each | CI, adiode_p_arm |
| pol_edges_s2, pol_edges_s3 (own rows) | exactly 2 a period | 2 and 2, met | every corner, 6.78 MHz swings | CI, pol_comp |
| pol_delay_s2, pol_delay_s3 (own rows) | 2.5 ns | 3.40 and 3.95 ns, missed (from 2.78 and 3.06 ns) | every corner, 10 mismatch samples each | CI, pol_comp |
| pol_rail, pol_well, pol_power (own rows) | 100 mV, 1 nA, 28 uW | 71.5 mV, 0.11 pA, 22.5 uW, met | every corner | CI, pol_comp |
| bias_error | 5 % | 2.46 %, met (0.43 to 2.46 % over 60 dies) | every corner, 27 C, 20 samples each | CI, bias_trim |
| bias_startup | 10 us | 2.76 us, met (1.81 to 2.76 us) | every corner | CI, bias_startup |
| bias_loop | 0.8 | 0.378, met | every corner | CI, bias_loop |
| bias_line_step (stretch) | 2 % | 240 %, missed (129 to 240 %) | every corner | CI, bias_step |
| bias_error_drawn (own row) | 5 % | 2.31 %, met (0.82 to 2.31 %) | typical, 10 samples, drawn core alone | CI, bias_core.toml |
| vdc1_mean | 2.88 to 3.12 V | 3.0042 to 3.0199 V, met where measured; no mean at slow_cold, 3.0 V | typical, 3.6 V; fast_hot, 4.5 V, light loads | make long |
| vdc2_mean | 1.152 to 1.248 V | 1.1877 to 1.2172 V, met | slow_cold, 3.0 V, full loads; fast_hot, 4.5 V, light loads | make long |
| device_stress | 3.6 V | 3.499 V, met (3.325 V at typical full loads) | fast_hot, 4.5 V, light loads | make long |
| vdc2_ripple | 60 mV | 119.3 mV, missed (74.0 mV at 3.0 V) | typical, 4.5 V | make long |
| vdc2_cross | 10 mV | 4.83 mV, met | typical, 3.0 V | make long |
| efficiency | 60 % | 48.4 %, missed | typical, 3.6 V, full loads | make long |
| overhead_power | 200 uW | 250.9 uW, missed | typical, 3.6 V, full loads | make long |

At slow_cold, 3.0 V and full loads reg1 asks for the whole run and VDC1 sinks to 2.88 V, so that point has no whole VDC1 period and no mean (`doc/design_review.rst`, case D5). The model and controller rows have no bench yet. `signoff/pending` lists every open row with its reason.

The extracted bias core moves more on a VDC1 step than the schematic did (the stretch row bias_line_step, 240 % against 43.5 % on the schematic in the CI run of commit 358f072), because its cascode gate and master nets couple to other nets through the wiring. It starts within 2.76 us, against 1.90 us on the schematic in that run.

`make crossed` runs every block testbench at eight crossings of process, temperature, supply and passives beyond the three sign-off corners (`runs/crossed.md`, netlists of commit b46a590). Every block works at every crossing except ppfm_comp with fast transistors and slow passives at 27 C, where its hysteresis reads -1.4 mV and it draws 21 uA. adiode_p releases 25 to 27 mV above VDC1 at slow_hot and fast_hot_low, as at fast_hot, and pol_comp's delay reaches 3.9 ns at slow_hot. Both stand in `signoff/pending`.

### Where the power goes

The efficiency bench writes a loss table over one whole VDC1 period, every part a mean over the same window. In the `make long` run at typical, 3.6 V and full loads (`runs/long.md`, netlists of commit 26e8e90):

| part | uW |
|---|---|
| tank power | 1141.7 |
| load power | 594.4 |
| energy stored in C_O1 and C_O2 | -11.4 |
| MPA conduction | 16.1 |
| MPB conduction | 6.7 |
| MN conduction | 27.7 |
| FW conduction (3 closings in 6.38 us) | 221.8 |
| VMAX selector | 24.4 |
| VMIN selector | 7.4 |
| driver_p, from VDC1 and VMAX | 44.1 |
| driver_n | 37.5 |
| driver_fw | 60.7 |
| bias_core, with the bias currents it sends to the comparators | 46.9 |
| comparators and shifters on VDC1 | 86.8 |
| timer and shifters on VDC2 | 2.2 |
| not accounted for | -23.8 |

The parts add up to the tank power less the load and the stored energy within 4.3 %, which misses the 3 % we aim at. Each switch's part is the mean of the magnitude of its drain-source voltage times its channel current, and each supply part is the trunk current times its rail. The biggest single loss is the tank energy that FW burns at each closing, about 0.47 nJ a closing at 0.47 closings a microsecond. The controller's 13.85 uW from its routed netlist (`make ctrl`) is not in the table. It is added to the overhead (292.1 uW) and to the tank power in the efficiency figure, 50.5 % (51.1 % without it).

## Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the whole receiver at 27 C with the coupled coil model, both loads and the controller in the loop. The second installs the Python packages, builds everything from source, runs the tests and signs off every configuration.

```
make typical
bash .ci/run
```

Other targets are `make trim SEED=3` (one mismatch die trimmed at 27 C), `make layout` (the drawn bias core, its DRC, LVS and extraction), `make ctrl` (the controller through the stock OpenROAD flow), `make model` (the model fitted at typical and swept over coupling and load, recorded in `runs/model.md`), `make datasheet` (`doc/datasheet.rst` and its plots from a sign-off run, `runs/model.csv` and `runs/long.md`), `make long` (the whole-receiver points outside CI, recorded in `runs/long.md`), `make crossed` (every block bench at the crossed corners, recorded in `runs/crossed.md`), `make test` and `make signoff`.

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
| `runs/` | records of the runs outside CI (`make long`, `make crossed`, `make model`) |
| `tests/` | unit tests of the product code and the coil model |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet and its generator, design review, design failure notes and the layout view |

## Layout

The bias core is drawn by `layout/bias_core.py` from the PDK's own PCells. The reference sinks and the trim units share four interdigitated rows, the output mirrors sit in one well between dummies with their matched rsil source resistors, and every port is labelled on Metal4. Its own configuration `signoff/bias_core.toml` checks DRC, LVS and the extraction, holds the row `bias_error_drawn` on the extracted core alone, and plants a dropped mirror finger that LVS must catch. Every bench of `signoff/enkapo.toml` simulates the extracted core.

![bias core layout](doc/bias_core_layout.png)
