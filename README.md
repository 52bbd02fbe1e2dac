# 2.4 GHz self-calibrating LNA

A low-noise amplifier for the 2.40 to 2.48 GHz band of a Bluetooth and 802.11b/g receiver, built at transistor level on SKY130. Two cascode stages give about 18 dB of S21 at typical. The second stage steers its signal current in quarters between the output tank and a decoupled dump node, so the gain steps by 0, -6 and -12 dB while the supply current stays constant. A 5-bit current DAC feeds the bias mirror, and successive-approximation logic trims it at start-up against a 20 uA bench reference current, which removes the process spread of the on-chip reference.

```
 50 ohm --Lg 11 nH (off-chip, Q 30)--+ rf_in          vdd1 (bond)               vdd2 (bond)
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

The second stage and its bias mirror (`lna_core`) are drawn by `layout/lna_core.py` and extracted, and every bench simulates that extraction. The other blocks are schematics with junction areas and estimated wire loads.

## Results

The datasheet (`doc/datasheet.rst`) gives every row with its least, typical and worst value over the corners, the pins, the operating conditions, the calibration timing, the behavioural model and the layouts. The short table below comes from the same run, `.ci/run` on a fresh clone of commit c74bf7f, with `lna_core` extracted from its layout and the other blocks as schematics. The bench named is the one that made the figure.

| Figure | tt | Worst corner | Limit | Bench |
|---|---|---|---|---|
| High-gain S21, 2.40 to 2.48 GHz, transistors | 18.04 to 18.20 dB | 14.03 dB (ff_hot) | 12 dB or more | sparam |
| Step from high to low gain, transistors | 12.31 to 12.48 dB | 11.84 dB (ff_hot) | 9 to 15 dB | sparam |
| S11, every gain step, transistors | -11.27 dB | -9.05 dB (ff_hot) | -7 dB or less | sparam |
| High-gain noise figure, transistors | 3.02 dB | 4.07 dB (ff_hot) | 4.5 dB or less (3.5 stretch) | noise |
| Bias error, 10 mismatch samples a corner, transistors | 3.14 % | 3.95 % (ff_cold), 2 samples not calibrated | 6 % or less | calibration |
| Whole-circuit gain at 2.44 GHz after calibration, transistors | 18.07 dB | 15.06 dB (ss_hot) | 12 dB or more | main |
| Supply power, transistors | 14.69 mW | | 16 mW or less (tt) | main |
| Low-gain IIP3, model | -9.59 dBm | -11.44 dBm (ff_cold) | -15 dBm or more | model |
| High-gain S21, model against transistors | 0.024 dB | 0.058 dB (ff_cold) | 1 dB or less | model |
| Routed logic, violations and worst slack | 0 and 0.16 ns | | 0 and 0 ns or more | flow |

Every other row is met at every corner, and the 3.5 dB noise stretch is missed at ss_hot and ff_hot. In the bias row, sample 4 at ss_cold and at ss_hot never calibrates, because `lna_por` does not release at 1.62 V in that mismatch sample, so the row stands in `signoff/pending` (see the design failures). The drawn core, judged on its own by `signoff run signoff/lna_core.toml`, has zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and its row s21_hg_extracted at 14.03 dB at its worst corner. The crossings of the specification's ranges, run once outside CI with the extracted core, are in the document Crossings. After a run, `build/signoff/lna/spec/table.md` holds the whole table, and `make plots datasheet-table` redraws the datasheet's plots and table from it.

| Bench | CPU time of one run at tt, extraction of the core included |
|---|---|
| sparam | 24 s |
| calibration | 36 s |
| startup, 0.1 us and 100 us ramps together | 49 s |
| main | 121 s |
| model | 26 s (103 s at ff_cold) |
| flow, once | 70 s |

## Repository

| Folder | Contents |
|---|---|
| spice | one hand-written subcircuit a block, and the top level `lna.spice` with the coils, tank, tap, decoupling, dump filter and the kit buffers to the logic |
| rtl | `lna_ctrl`, the calibration logic, and the wrapper that ngspice co-simulates through d_cosim with Icarus |
| benches | ngspice benches, the shared board (`board.inc`), the trim search (`trim.inc`), `rfmeas.py`, which turns their tables into figures, and the scripts of the calibration, loops and model benches, which run their decks on the sign-off netlist (`netlist.py`) |
| model | `lna_model.py`, the behavioural model of gain, noise figure and low-gain IIP3, whose parameters the model bench (`benches/model.py`) takes from block runs at each corner |
| layout | `lna_core.py`, the klayout.db script that draws the core (`make layout` writes `build/gds/lna_core.gds`) |
| tests | unit tests of the bench measurements and deck builders, the self-checking and reset testbenches of the logic, and the planted faults |
| signoff | the configurations of the whole circuit (`lna.toml`) and of the drawn core (`lna_core.toml`), the locked limits and the pending list |
| flow | `run.sh`, which takes `lna_ctrl` through the OpenROAD flow on sky130hd and times the routed logic at its slow and fast corners (`make flow`), with its configuration, constraints and report scripts |
| crossings | the configuration of the crossings run outside CI (`make crossings`, `make tied-ramps`) and the script that tabulates them |
| doc | the datasheet with its plots and the scripts that draw them, the design review table, the design failures met on the way and the crossings |

## Use

The project needs ngspice 45, Icarus Verilog 13, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), the SKY130 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD and Yosys, and `signoff`, the sign-off tool of the workplace, which runs every bench at every corner and judges each figure against the locked limits. Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

```
make          # builds the logic and runs the whole-circuit bench at tt, printing its figures
make flow     # routes the logic through the OpenROAD flow and prints its violations and slack
make model    # runs the behavioural model against the transistors at one corner (MODEL_CORNER, tt by default)
make two-tone # low-gain two-tone transient of the whole circuit at tt, beside the model's IIP3 (outside CI, about 8 CPU minutes)
bash .ci/run  # installs what the project uses and runs make test: unit tests, logic testbenches, signoff run
```

`signoff sim signoff/lna.toml BENCH --corner tt` runs one bench at one corner while designing, and leaves its deck and log under `build/`.

## Open items

Every row of the specification is built. `signoff/pending`, which CI prints at its end, holds the bias row with its measured value and reason, and the 5 GHz band that the specification leaves for later. The bias row is open because two of its 50 samples are held in reset by `lna_por`, and the analysis of its three attempts is in `doc/failures.rst`. Three misses of runs outside CI are recorded in the document Crossings (section Open misses): the noise figure at ss, 85 C with low resistors and capacitors (4.55 dB), the bias shift when the trim is made on a slow supply ramp, and the release-to-done time that was not shortened. Four faults are planted and caught: the gate drivers of segment C cross-wired in the layout script (row gain_step), the de-Q resistor of stage 1 left out (row iip3_lg, through the model), an inverted SAR decision (row logic_bench) and a missing via in the core layout (lvs of `lna_core.toml`).

## CI time

The whole of `bash .ci/run` on a fresh clone of commit c74bf7f used 79 CPU minutes (user and system) and 13 minutes of wall time on an 8-core machine, within the 100 CPU minutes that keep CI under two hours on two cores. `.ci/run` prints the CPU time of its own run at the end. In that run the spec check of `signoff/lna.toml` passed 23 of its 24 items, with the bias row open and the noise stretch printed as missed, and its three planted faults were caught, so it ended SIGNOFF OPEN. `signoff/lna_core.toml` judged its one row, DRC, LVS and its planted fault, and ended SIGNOFF PASS.
