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
                         lna_por (supply threshold with hysteresis, reference good, en)
```

The second stage and its bias mirror (`lna_core`) are drawn by `layout/lna_core.py` and extracted, and every bench simulates that extraction. The other blocks are schematics with junction areas and estimated wire loads.

## Results

Every figure below comes from one `signoff run signoff/lna.toml` on a fresh clone (the last CI run), with `lna_core` extracted from its layout and the other blocks as schematics. The bench named is the run that made the figure. The sparam and noise benches use the trim-search code, the calibration and main benches the code that the logic found.

| Figure | tt | Worst corner | Limit | Bench |
|---|---|---|---|---|
| High-gain S21, 2.40 to 2.48 GHz | 18.04 to 18.20 dB | 14.03 dB (ff_hot) | 12 dB or more | sparam |
| Medium-gain and low-gain S21, worst in band | 11.51 dB and 5.59 dB | | | sparam |
| Step from high to low gain | 12.31 to 12.48 dB | 11.84 dB (ff_hot) | 9 to 15 dB | sparam |
| S11, worst in band over the three gain steps | -11.27 dB | -9.05 dB (ff_hot) | -7 dB or less | sparam |
| Stability factor mu, 0.1 to 20 GHz, worst step | 1.130 | 1.104 (ff_cold) | 1.0 or more | sparam |
| Gain from the incident wave to the gate of M3, 2.44 GHz | 14.58 dB | | | sparam |
| High-gain noise figure, worst in band | 3.02 dB | 4.07 dB (ff_hot) | 4.5 dB or less (3.5 stretch) | noise |
| Phase margin, MB1 gate loop and reference follower loop | 85.5 and 76.6 degrees | 72.8 degrees (ff_hot, follower) | 45 degrees or more | loops |
| Bias error, 10 mismatch samples a corner | 3.14 % | 3.95 % (ff_cold), 2 samples not calibrated | 6 % or less | calibration |
| Bias error, no mismatch, 0.1 us ramp, en tied to vdd, clock phases | 1.61 % | 1.61 % (tt) | 6 % or less | calibration |
| Reference start-up after t_valid, 0.1 us and 100 us ramps | 0.34 us and 0 us | 0.39 us (ss_hot) | 1.0 us or less | startup |
| Whole-circuit gain at 2.44 GHz after calibration, -40 dBm tone | 18.07 dB | 15.06 dB (ss_hot) | 12 dB or more | main |
| Supply power after calibration | 14.69 mW | | 16 mW or less (tt) | main |
| done after t_valid | 1.62 us | 1.64 us | | main |
| Power-on reset release, rising supply | 1.517 V | 1.502 to 1.553 V | 1.47 to 1.60 V (project row) | por |

In the bias row, sample 4 at ss_cold and at ss_hot never calibrates, because `lna_por` does not release at 1.62 V in that mismatch sample, so the row stands in `signoff/pending` (see the design failures). The other 48 samples are within 3.95 %.

The drawn core, judged on its own by `signoff run signoff/lna_core.toml`, has zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and the row s21_hg_extracted at 14.03 dB at its worst corner (ff_hot). Its layout is 332 x 399 um (132,700 um2) with about 10 pF of extracted wiring capacitance, most of it under the MIMs (`make layout-plot` draws it).

![lna_core layout](doc/lna_core_layout.png)

The calibration logic goes through the stock OpenROAD flow on sky130hd by `flow/run.sh` (the flow bench). In `signoff sim signoff/lna.toml flow` it came to 86 cells in a core of 2,522 um2 (a die of 54 x 54 um), routed with no DRC, antenna or routing violation. Each corner is then timed on the routed layout in its own OpenROAD session, with parasitics extracted by the kit's max or min rules and derates of 5%.

| Corner | Liberty | Extraction | Setup slack | Hold slack |
|---|---|---|---|---|
| slow | ss, 100 C, 1.60 V | max | 8.18 ns | 0.64 ns |
| fast | ff, -40 C, 1.95 V | min | 9.32 ns | 0.16 ns |

The least setup slack is on the 10 ns bound of en and rst_n to the asynchronous clears. The paths of one clock cycle keep more than 27 ns. The picture shows the routed layout from the GDS of the same run (`make flow-plot`).

![lna_ctrl routed layout](doc/lna_ctrl_layout.png)

The SAR of the logic and the trim search of the benches take the same decision, one through the transistor comparator in a transient and the other from operating points. With no mismatch and the 0.1 us supply ramp (calibration bench, row bias_fast_ramp, and the trim search of the sparam bench), they agree exactly at every corner.

| Corner | SAR code | Trim-search code | Bias error | done after t_valid |
|---|---|---|---|---|
| tt | 13 | 13 | 1.61 % | 1.75 us |
| ss_cold | 18 | 18 | 1.16 % | 1.74 us |
| ss_hot | 17 | 17 | 1.23 % | 1.74 us |
| ff_cold | 9 | 9 | 1.38 % | 1.66 us |
| ff_hot | 8 | 8 | 1.11 % | 1.76 us |

![S-parameters at tt](doc/sparam_tt.png)

The plot is drawn by `doc/plots.py` (`make plots`) from the tables of the sparam bench at tt in that run. Out of the band, S21 has a second peak of about 4 dB near 0.95 GHz in high gain, where mu still stays above 1.1.

Operating points at tt, printed by the loops bench: vcas 1.239 V, and the steering pull-ups of the on segments at |VGS| 1.239 V with under 0.1 uV from vcas to the bus they hold. The preamp pair (pfet_01v8_lvt) sits at |VGS| 0.524 V, |VTH| 0.450 V and |VDS| 0.496 V, with 0.978 V across its tail.

Across the five corners every transistor row is met except the bias row. The 3.5 dB noise stretch is missed at ss_hot and ff_hot. The crossings of the specification's ranges, run once outside CI with the extracted core, are in the document Crossings. One of them (ss, 85 C, low res and cap) misses the noise row at 4.55 dB and is listed. `build/signoff/lna/spec/table.md` holds the whole table after a run.

| Bench | CPU time of one run at tt, extraction of the core included |
|---|---|
| sparam | 24 s |
| calibration | 36 s |
| startup, 0.1 us and 100 us ramps together | 49 s |
| main | 121 s |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V. Reference, DAC, mirror, comparator, logic, and the dump node through its filter |
| vdd1, vdd2 | supply | return of the L1 and of the L2 tank, each on its own pad with its own decoupling |
| vss | ground | down-bonded paddle |
| rf_in | input | gate of M1 through the on-chip DC block. Lg (11 nH) is off-chip, in series with the 50 ohm source |
| rf_out | output | 50 ohm, from the capacitive tap of the output tank |
| en | input | low turns off the DAC, mirror, stages and comparator, holds the logic in reset and sets mid-scale. Its rising edge starts calibration. It can be tied to vdd, and `lna_por` then starts the calibration |
| clk | input | 10 MHz bench clock, used only while calibrating |
| gain[1:0] | input | 00 high (segments A, B, C to the output), 01 medium (A, B), 10 and 11 low (A) |
| iref | input | bench reference current, 20 uA into the on-chip reference resistor |
| done | output | high once calibration has ended |

## Calibration

The bench ramps vdd, and en rises at t_valid, the instant vdd crosses 1.62 V. Two clock cycles synchronise en and five more let the DAC, mirror and replica settle. The SAR then tries bit 4 down to bit 0, two cycles a bit. The trial code changes on a rising edge, the latch fires on the falling edge 150 ns later, and the decision is registered on the next rising edge. During the search the DAC carries 23.5 base units, and half adds the missing half unit once the search has ended, so the final code rounds instead of truncating. When done rises, the latch clock is gated off and the preamp is disabled.

The logic is held in reset while en is low and while `lna_por` holds `rst_n` low, so the calibration also starts when en is tied to vdd. `lna_por` compares a divided supply with the bandgap voltage of a 1:8 pair of the kit's vertical PNPs (a comparator on the two emitter branches), so its trip point needs no help from the reference and moves little with process, temperature and resistor corner. It releases `rst_n` once the supply is above its rising threshold, the reference drives at least about half of its current into a sense resistor (reference good), and en is high. Once released, the divider tap moves and the reset asserts again only below the falling threshold. The thresholds below come from the por bench (`signoff sim signoff/lna.toml por`), which ramps the supply at about 0.1 V/us, so they include about 10 to 20 mV of comparator lag.

| Corner | Rising threshold | Falling threshold | Hysteresis |
|---|---|---|---|
| tt | 1.517 V | 1.437 V | 80 mV |
| ss_cold | 1.553 V | 1.441 V | 113 mV |
| ss_hot | 1.506 V | 1.430 V | 76 mV |
| ff_cold | 1.527 V | 1.441 V | 85 mV |
| ff_hot | 1.502 V | 1.436 V | 66 mV |

The reference needs 1.42 V at ss_cold and 1.44 V at ff_cold to come within 1% of its final current (operating points of `lna_ref` alone, schematic), so the rising threshold leaves it at least 60 mV. On the 0.1 us ramp the release comes 57 to 135 ns after t_valid, because the comparator decides with little overdrive once the supply has settled. On the 100 us ramp the release comes 5 to 7.5 us before t_valid, and the calibration ends before the supply is valid.

## Repository

| Folder | Contents |
|---|---|
| spice | one hand-written subcircuit a block, and the top level `lna.spice` with the coils, tank, tap, decoupling, dump filter and the kit buffers to the logic |
| rtl | `lna_ctrl`, the calibration logic, and the wrapper that ngspice co-simulates through d_cosim with Icarus |
| benches | ngspice benches, the shared board (`board.inc`), the trim search (`trim.inc`), `rfmeas.py`, which turns their tables into figures, and the scripts of the calibration and loops benches, which run their decks on the sign-off netlist (`netlist.py`) |
| layout | `lna_core.py`, the klayout.db script that draws the core (`make layout` writes `build/gds/lna_core.gds`) |
| tests | unit tests of the bench measurements and deck builders, the self-checking and reset testbenches of the logic, and the planted faults |
| signoff | the configurations of the whole circuit (`lna.toml`) and of the drawn core (`lna_core.toml`), the locked limits and the pending list |
| flow | `run.sh`, which takes `lna_ctrl` through the OpenROAD flow on sky130hd and times the routed logic at its slow and fast corners (`make flow`), with its configuration, constraints and report scripts |
| crossings | the configuration of the crossings run outside CI (`make crossings`, `make tied-ramps`) and the script that tabulates them |
| doc | the design review table, the design failures met on the way and the crossings |

## Use

The project needs ngspice 45, Icarus Verilog 13, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), the SKY130 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD and Yosys, and `signoff`, the sign-off tool of the workplace, which runs every bench at every corner and judges each figure against the locked limits. Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

```
make          # builds the logic and runs the whole-circuit bench at tt, printing its figures
make flow     # routes the logic through the OpenROAD flow and prints its violations and slack
bash .ci/run  # installs what the project uses and runs make test: unit tests, logic testbenches, signoff run
```

`signoff sim signoff/lna.toml BENCH --corner tt` runs one bench at one corner while designing, and leaves its deck and log under `build/`.

## Open items

`signoff/pending` lists every row of the specification that is not yet met or not yet built, with its measured value and reason. The bias row is open because two of its 50 samples are held in reset by `lna_por`, and the analysis of its three attempts is in `doc/failures.rst`. The behavioural model (rows iip3_lg and model_agreement), the OpenROAD flow of the logic (rows flow_violations and flow_slack), the fault planted in the model and the datasheet are not built yet. The pending list also names the release-to-done time that was not shortened, the bias shift when the trim is made on a slow supply ramp, and the crossing that misses the noise row. Three faults are planted and caught: the gate drivers of segment C cross-wired in the layout (row gain_step), an inverted SAR decision (row logic_bench) and a missing via in the core layout (lvs of `lna_core.toml`).

## CI time

The whole of `bash .ci/run` on a fresh clone used 64 CPU minutes (user and system) and 11 minutes of wall time on an 8-core machine, within the 100 CPU minutes that keep CI under two hours on two cores. `.ci/run` prints the CPU time of its own run at the end. In that run `signoff/lna.toml` judged 25 rows (18 locked and 7 of the project), of which 19 were met, the stretch row missed, and the bias row and the four rows of the model and the flow stand open, and its two planted faults were caught. `signoff/lna_core.toml` judged its one row, DRC, LVS and its planted fault, and ended SIGNOFF PASS.
