# 2.4 GHz self-calibrating LNA

A low-noise amplifier for the 2.40 to 2.48 GHz band of a Bluetooth and 802.11b/g receiver, built at transistor level on SKY130. Two cascode stages give about 18 dB of S21 at typical. The second stage steers its signal current in quarters between the output tank and a decoupled dump node, so the gain steps by 0, -6 and -12 dB while the supply current stays constant. A 5-bit current DAC feeds the bias mirror, and successive-approximation logic trims it at start-up against a 20 uA bench reference current, which removes the process spread of the on-chip reference.

```
 50 ohm --Lg 10.4 nH (off-chip, Q 30)-+ rf_in          vdd1 (bond)               vdd2 (bond)
                                     |                  |                         |
                               lna_stage1 ---------- L1 tank --C--> lna_core: stage 2 ---- L2 tank --C tap--> rf_out
                               M1 + M2, Ls           (de-Q R1)      M3 + CG 1:1:2 --> dump node (RC from vdd)
                                     ^ ib1                          ^ vcas        ^ steer
                                     |                              |             |
 lna_ref (on vdd) --> lna_dac (24 + code units) --> lna_core: cascode bias mirror --> replica (8 x iref)
                         ^ code[4:0], half                                             |
                         |                                                             v
 clk, en, gain[1:0] --> lna_ctrl (SystemVerilog) <-- lna_latch (StrongARM) <-- lna_preamp <-- iref (20 uA, bench)
                            ^ rst_n
                         lna_por (supply threshold with hysteresis, reference good)
```

The input stage (`lna_stage1`), the second stage with its bias mirror (`lna_core`) and the DAC (`lna_dac`) are drawn, each by its own script in `layout/`, and extracted, and every bench of the whole circuit simulates those extractions. The reference, the comparator and the power-on reset are schematics with junction areas and estimated wire loads.

## Results

The datasheet (`doc/datasheet.rst`) gives every row with its least, typical and worst value over the corners, the pins, the operating conditions, the calibration timing and its bias budget, the power-on reset, the behavioural model and the layouts. The short table below comes from the same run, `.ci/run` on a fresh clone of commit c125956, with `lna_core` extracted from its layout and the other blocks as schematics. The bench named is the one that made the figure.

| Figure | tt | Worst corner | Limit | Bench |
|---|---|---|---|---|
| High-gain S21, 2.40 to 2.48 GHz, transistors | 17.99 to 18.19 dB | 14.93 dB (ss_hot) | 12 dB or more | sparam |
| Step from high to low gain, transistors | 12.30 to 12.46 dB | 11.85 dB | 9 to 15 dB | sparam |
| S11, every gain step, transistors | -11.38 dB | -9.61 dB (ss_hot) | -7 dB or less | sparam |
| High-gain noise figure, transistors | 2.86 dB | 3.69 dB (ss_hot) | 4.5 dB or less (3.5 stretch) | noise |
| Bias error, 10 mismatch samples a corner, transistors | 3.94 % | 3.94 % (tt, sample 10), all 50 samples calibrated | 6 % or less | calibration |
| Whole-circuit gain at 2.44 GHz after calibration, transistors | 18.02 dB | 15.08 dB (ss_hot) | 12 dB or more | main |
| Supply power, transistors | 14.69 mW | | 16 mW or less (tt) | main |
| Low-gain IIP3, model | -10.52 dBm | -12.55 dBm (ff_cold) | -15 dBm or more | model |
| High-gain S21, model against transistors | 0.018 dB | 0.054 dB (ff_cold) | 1 dB or less | model |
| Bias change from 1.62 to 1.98 V after a trim at 1.49 V, code held, transistors | 0.71 % | 0.87 % (ss_cold) | 0.5 % or less (project row, pending) | supply_rise |
| Worst branch after the early trim, mean + 3 sigma of 20 samples, transistors | 5.32 % | 6.92 % (M3 at 1.98 V, ss_cold) | -6 to 6 % (project rows, pending) | supply_rise |
| Routed logic, violations and worst slack | 0 and 0.16 ns | | 0 and 0 ns or more | flow |

Every row of the specification is met at every corner, and the 3.5 dB noise stretch is missed at ss_hot and ff_hot. The project rows supply_flat and bias_early (two of their eight rows) are missed and stand in `signoff/pending` (see the design failures). The drawn core, judged on its own by `signoff run signoff/lna_core.toml`, has zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and its row s21_hg_extracted at 14.93 dB at its worst corner. The crossings of the specification's ranges were run outside CI before the rebuild of the stage-2 bias and are in the document Crossings. After a run, `build/signoff/lna/spec/table.md` holds the whole table, and `make plots datasheet-table` redraws the datasheet's plots and table from it.

Every bench prints the CPU seconds of its own simulations as the figure `cpu_s`, and `.ci/run` sums them by bench (`benches/cpu_table.py`). In the CI run of commit bfbe59c (same circuits and benches as c125956, 8-core machine of this workplace):

| Bench | Runs | CPU seconds |
|---|---|---|
| calibration | 63 | 1704 |
| supply_rise | 105 | 1487 |
| main | 5 | 545 |
| code_margin | 4 | 202 |
| model | 5 | 194 |
| startup | 10 | 186 |
| loops | 5 | 159 |
| sparam | 5 | 154 |
| por | 50 | 108 |
| noise | 5 | 85 |
| flow | 1 | 75 |
| logic | 1 | 0 |
| fault runs (model, sparam, logic) | 11 | 329 |
| lna_core configuration, sparam | 5 | 136 |
| All benches | | 5363 |

## Repository

| Folder | Contents |
|---|---|
| spice | one hand-written subcircuit a block, and the top level `lna.spice` with the coils, tank, tap, decoupling, dump filter and the kit buffers to the logic |
| rtl | `lna_ctrl`, the calibration logic, and the wrapper that ngspice co-simulates through d_cosim with Icarus |
| benches | ngspice benches, the shared board (`board.inc`), the trim search (`trim.inc`), `rfmeas.py`, which turns their tables into figures, and the scripts of the calibration, loops and model benches, which run their decks on the sign-off netlist (`netlist.py`) |
| model | `lna_model.py`, the behavioural model of gain, noise figure and low-gain IIP3, whose parameters the model bench (`benches/model.py`) takes from block runs at each corner |
| layout | one klayout.db script a drawn block (`lna_stage1.py`, `lna_core.py`, `lna_dac.py`) on the drawing primitives of `sky130_draw.py`, and `lef.py`, which writes each block's LEF abstract from its GDS (`make layout` writes `build/gds/CELL.gds` and `build/lef/CELL.lef`) |
| tests | unit tests of the bench measurements and deck builders, the self-checking and reset testbenches of the logic, and the planted faults |
| signoff | the configurations of the whole circuit (`lna.toml`) and of each drawn block (`lna_stage1.toml`, `lna_core.toml`, `lna_dac.toml`) with their limits files, the locked limits among them, and the pending list |
| flow | `run.sh`, which takes `lna_ctrl` through the OpenROAD flow on sky130hd and times the routed logic at its slow and fast corners (`make flow`), with its configuration, constraints and report scripts |
| crossings | the configurations of the runs outside CI (`make crossings`, `make tied-ramps`, `make pad-range`) and the scripts that tabulate them |
| doc | the datasheet with its plots and the scripts that draw them, the design review table, the design failures met on the way and the crossings |

## Use

The project needs ngspice 45, Icarus Verilog 13, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), the SKY130 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD and Yosys, and `signoff`, the sign-off tool of the workplace, which runs every bench at every corner and judges each figure against the locked limits. Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

```
make          # builds the logic and the three layouts, and runs the whole-circuit bench at tt, printing its figures
make flow     # routes the logic through the OpenROAD flow and prints its violations and slack
make model    # runs the behavioural model against the transistors at one corner (MODEL_CORNER, tt by default)
make two-tone # low-gain two-tone transient of the whole circuit at tt, beside the model's IIP3 (outside CI, about 8 CPU minutes)
make pad-range # Lg that centres the input match for 100 to 300 fF of pad, with S11, S21 and NF at tt, ss_cold and ff_hot (outside CI, about 6 CPU minutes)
bash .ci/run  # installs what the project uses and runs make test: unit tests, logic testbenches, signoff run
```

`signoff sim signoff/lna.toml BENCH --corner tt` runs one bench at one corner while designing, and leaves its deck and log under `build/`.

## Open items

Every row of the specification is built and met. `signoff/pending`, which CI prints at its end, holds every figure not yet met, in CI and in the runs outside it, with its value and reason: the project rows supply_flat (0.71 to 0.87 % against 0.5 %) and bias_early (6.92 % and 6.28 % for M3, 6.48 % for M1, against 6 %), release to done (five wait cycles stay, because the replica settles only 0.68 to 0.70 us after en), the uncascoded vcas and level-shift units of the core and its NMOS output cascode, the gain into M3 at one crossing, the noise stretch, and the bias budget, which does not close at 3 sigma with measured terms. The analysis of each is in `doc/failures.rst`. Four faults are planted and caught: the gate drivers of segment C cross-wired in the layout script (row gain_step), the de-Q resistor of stage 1 left out (row iip3_lg, through the model), an inverted SAR decision (row logic_bench) and a missing via in the core layout (lvs of `lna_core.toml`). The 5 GHz band is a later product of its own and is not part of this IP.

## CI time

The whole of `bash .ci/run` on a fresh clone of commit bfbe59c, with an empty HOME, used 94.6 CPU minutes (user and system) and 16.9 minutes of wall time on an 8-core machine of this workplace. A run of commit 11ce63d took 101.5 CPU minutes and 18 minutes, and an earlier run of commit c125956, on the same machine while another simulation job ran beside it, took 112 CPU minutes and 29.5 minutes. The calibration bench now costs about half of what it did per run (see the design failures, calibration bench stepping through the ringing of the bonds), and the 105 runs of the supply_rise bench for supply_flat and the 20-sample bias_early rows add about 25 CPU minutes. `signoff/lna.toml` passed 36 of its 39 spec items, with supply_flat, bias_early_m1_high and bias_early_m3_high open and the noise stretch printed as missed, and its three planted faults were caught, so it ended SIGNOFF OPEN. `signoff/lna_core.toml` judged its one row, DRC, LVS and its planted fault, and ended SIGNOFF PASS. The main bench has the same bonds and bridges as the calibration bench and was not changed, so it is the next place to cut.
