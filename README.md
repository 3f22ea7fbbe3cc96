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

The figures below come from two kinds of runs. CI runs `signoff run signoff/enkapo.toml` (the CI run of commit 2556ec3, 27 minutes of wall time on 8 cores). A whole-receiver run costs 47 to 69 s of CPU per simulated microsecond by ngspice's own count, depending on what else runs on the machine (62 s for the typical testbench in that CI run, 49.5 s in the CI run of commit 8f9cdc9), so the sweeps run outside CI through `make long`. `runs/long.md` keeps that record, failures included, and its figures come from the netlists of commit 051a4f6. Every figure is from schematic netlists, and the bias core has no layout yet.

| row | limit | figure | corner and conditions | run |
|---|---|---|---|---|
| typical_vdc1 | 2.88 to 3.12 V | 3.0010 V, met | typical, 3.6 V, full loads | CI, typical |
| typical_vdc2 | 1.152 to 1.248 V | 1.2024 V, met | typical, 3.6 V, full loads | CI, typical |
| start_stress (own row) | 3.6 V | 3.582 V, met | typical, 4.5 V, bias discharged, RST_N released at 50 ns | CI, start_discharged |
| start_hold (own row) | 0 ns or more | 0.67 ns, met (IB_OK at 0.181 us) | the same start | CI, start_discharged |
| arm_charge (own row) | 1 pC | 0 pC, met (60 samples) | every corner, 20 mismatch samples each | CI, adiode_p_arm |
| bias_error | 5 % | 2.55 %, met (0.41 to 2.55 % over 60 dies) | every corner, 27 C, 20 samples each | CI, bias_trim |
| bias_startup | 10 us | 1.90 us, met (1.14 to 1.90 us) | every corner | CI, bias_startup |
| bias_loop | 0.8 | 0.378, met | every corner | CI, bias_loop |
| bias_line_step (stretch) | 2 % | 43.5 %, missed (23 to 43.5 %) | every corner | CI, bias_step |
| vdc1_mean | 2.88 to 3.12 V | 3.0027 and 3.0051 V, met | typical, 3.6 V, full loads, 2 dies | make long, regulation |
| vdc2_mean | 1.152 to 1.248 V | 1.2010 and 1.2256 V, met | typical, 3.6 V, full loads, 2 dies | make long, regulation |
| device_stress | 3.6 V | 3.556 and 3.595 V, met | typical, 3.6 V, full loads, 2 dies | make long, regulation |
| vdc2_ripple | 60 mV | 67.6 mV, missed | typical, 3.0 V, VDC2 load stepping, VDC1 full | make long, load_step_vdc2 |
| vdc2_cross | 10 mV | 1.52 mV, met | typical, 3.0 V, VDC1 full to light | make long, load_step_vdc1 |
| efficiency | 60 % | 50.2 %, missed (tank 1119 uW, loads 597 uW) | typical, 3.6 V, full loads | make long, efficiency |
| overhead_power | 200 uW | 274 uW, missed | typical, 3.6 V, full loads | make long, efficiency |

The regulation, load-step and efficiency rows are judged outside CI, and only at the typical corner so far. The model and controller rows have no bench yet. `signoff/pending` lists each of them with its reason.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the whole receiver at 27 C with the coupled coil model, both loads and the controller in the loop. The second installs the Python packages, builds everything from source, runs the tests and signs off every configuration.

```
make typical
bash .ci/run
```

Other targets are `make trim SEED=3` (one mismatch die trimmed at 27 C), `make layout` (the drawn bias core, its DRC, LVS and extraction), `make crossed` (every block testbench at the crossed corners, recorded in `runs/crossed.md`), `make test` and `make signoff`. The targets `make model` and `make datasheet` exist but stop with an error, because those parts are not built yet (see `signoff/pending`).

The project needs these tools on the machine: ngspice 45 with the Icarus co-simulation library, Icarus Verilog, KLayout with its Python module, Magic, Netgen, Python 3 with NumPy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. The last line that `signoff run` prints is its verdict, and only `SIGNOFF PASS` means that everything is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one hand-written subcircuit a block, and the top `enkapo` |
| `layout/` | the script that draws the bias core with the PDK's PCells, and its PNG view |
| `rtl/` | the controller `ppfm_ctrl`, run in ngspice through d_cosim |
| `benches/` | testbenches of the specification rows, `blocks/` for each block's own testbench, `include/` for the coil model and the receiver bench |
| `enkapo/` | product code: trim procedure, rail measurements, whole-receiver benches |
| `tests/` | unit tests of the product code and the coil model |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failure notes and the layout view |

## Layout

The bias core is drawn by `layout/bias_core.py` from the PDK's own PCells. The reference sinks and the trim units share four interdigitated rows, the output mirrors sit in one well between dummies with their matched rsil source resistors, and every port is labelled on Metal4. Its own configuration `signoff/bias_core.toml` checks DRC, LVS and the extraction, holds the row `bias_error_drawn` on the extracted core alone, and plants a dropped mirror finger that LVS must catch. Every bench of `signoff/enkapo.toml` simulates the extracted core.

![bias core layout](doc/bias_core_layout.png)
