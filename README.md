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

The datasheet (`doc/datasheet.rst`) gives every row with its least, typical and worst value over the corners, the pins, the operating conditions, the calibration timing and its bias budget, the power-on reset, the behavioural model and the layouts. The short table below comes from the same run, `.ci/run` on a fresh clone of commit a29184e, with `lna_stage1`, `lna_core` and `lna_dac` extracted from their layouts and the other blocks as schematics. The bench named is the one that made the figure.

| Figure | tt | Worst corner | Limit | Bench |
|---|---|---|---|---|
| High-gain S21, 2.40 to 2.48 GHz, transistors | 18.07 to 18.31 dB | 14.93 dB (ss_hot) | 12 dB or more | sparam |
| Step from high to low gain, transistors | 12.30 to 12.46 dB | 11.85 dB | 9 to 15 dB | sparam |
| S11, every gain step, transistors | -10.36 dB | -9.21 dB (ss_hot) | -7 dB or less | sparam |
| High-gain noise figure, transistors | 2.83 dB | 3.67 dB (ss_hot) | 4.5 dB or less (3.5 stretch) | noise |
| Bias error, 10 mismatch samples a corner, transistors | 3.34 % | 4.93 % (ff_hot, sample 9), all 50 samples calibrated | 6 % or less | calibration |
| Whole-circuit gain at 2.44 GHz after calibration, transistors | 18.12 dB | 15.08 dB (ss_hot) | 12 dB or more | main |
| Supply power, transistors | 14.89 mW | | 16 mW or less (tt) | main |
| Low-gain IIP3, model | -10.69 dBm | -12.63 dBm (ff_cold) | -15 dBm or more | model |
| High-gain S21, model against transistors | 0.016 dB | 0.052 dB (ff_cold) | 1 dB or less | model |
| Supply current through a gain change, worst 10 ns mean against its settled value, transistors | 3.42 % | 3.44 % (ss_cold) | 10 % or less (project row) | gain_change |
| Bias change from 1.62 to 1.98 V after a trim at 1.49 V, code held, transistors | 0.71 % | 0.87 % (ss_cold) | 0.5 % or less (project row, pending) | supply_rise |
| Worst branch after the early trim, mean + 3 sigma of 20 samples, transistors | 4.85 % | 5.77 % (M1 at 1.98 V, ff_cold) | -6 to 6 % (project rows) | supply_rise |
| Routed logic, violations and worst slack | 0 and 0.16 ns | | 0 and 0 ns or more | flow |

Every row of the specification is met at every corner, and the 3.5 dB noise stretch is missed at ss_hot. The project row supply_flat is missed and stands in `signoff/pending` (see the design failures). Each drawn block, judged on its own by `signoff run signoff/CELL.toml` with the other blocks as schematics, has zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, a LEF abstract that passes the lef check, and its own rows met at every corner: s21_hg_extracted 15.74 dB worst for `lna_core`, nf_hg_extracted 3.58 dB and s11_extracted -9.21 dB worst for `lna_stage1`, and bias_dac_extracted 1.63 % worst for `lna_dac`. The crossings of the specification's ranges were run outside CI on the same commit and are in the document Crossings. After a run, `build/signoff/lna/spec/table.md` holds the whole table, and `make plots datasheet-table` redraws the datasheet's plots and table from it.

Every bench prints the CPU seconds of its own simulations as the figure `cpu_s`, and `.ci/run` sums them by bench (`benches/cpu_table.py`). In the CI run of commit a29184e (8-core machine of this workplace):

| Configuration | Bench | Runs | CPU seconds |
|---|---|---|---|
| lna | calibration | 63 | 2138 |
| lna | supply_rise | 105 | 1560 |
| lna | model | 5 | 297 |
| lna | code_margin | 4 | 276 |
| lna | main | 5 | 266 |
| lna | startup | 10 | 246 |
| lna | loops | 5 | 215 |
| lna | sparam | 5 | 168 |
| lna | por | 50 | 128 |
| lna | gain_change | 5 | 103 |
| lna | noise | 5 | 102 |
| lna | flow | 1 | 95 |
| lna | logic | 1 | 0 |
| lna | fault runs (model, sparam, logic) | 11 | 405 |
| lna_stage1 | sparam and noise | 10 | 179 |
| lna_core | sparam | 5 | 144 |
| lna_dac | calibration | 5 | 145 |
| | All benches | | 6469 |

## Open items

Every row of the specification is built and met. `signoff/pending`, which CI prints at its end, holds every figure not yet met, in CI and in the runs outside it, with its value and reason: the project row supply_flat (0.71 to 0.87 % against 0.5 %), release to done (five wait cycles stay, and two have not been run with the present core), the replica's settling after en, the uncascoded vcas_ref and level-shift units of the core and its NMOS output cascode, the gain into M3 at one crossing, the noise stretch, the bias budget, which does not close at 3 sigma with measured terms, and the input match with a 300 fF pad, which a series Lg cannot centre within -7 dB. The analysis of each is in `doc/failures.rst`. Four faults are planted and caught: the gate drivers of segment C cross-wired in the layout script (row gain_step), the de-Q resistor of stage 1 left out of its schematic and layout (row iip3_lg, through the model), an inverted SAR decision (row logic_bench) and a missing via in the core layout (lvs of `lna_core.toml`). The 5 GHz band is a later product of its own and is not part of this IP.

## CI time

The whole of `bash .ci/run` on a fresh clone of commit a29184e, with an empty HOME, used 113.7 CPU minutes (user and system) and 21.0 minutes of wall time on an 8-core machine of this workplace. The CI run of c553e74, before the vcas regulator of `lna_core` and the gain_change bench, used 96.8 CPU minutes and 17.1 minutes there, but runs of one design on this machine have differed by up to 7 %, and more on other days. Run side by side on the same machine at tt (calibration with its 10 samples and four rows, model, and supply_rise with its 20 samples, `signoff sim ... --corner tt -j 4` on both commits at once), commit 785337e took 790 CPU seconds and a29184e 830 s, 5 % more, from the larger extracted core. The gain_change bench adds about 100 CPU seconds and the loops bench two ac runs a corner. `signoff/lna.toml` passed 39 of its 40 spec items, with supply_flat open and the noise stretch printed as missed, and its three planted faults were caught, so it ended SIGNOFF OPEN. `signoff/lna_stage1.toml`, `signoff/lna_core.toml` and `signoff/lna_dac.toml` each judged DRC, LVS, extraction, LEF and their own rows, and the core its planted fault, and each ended SIGNOFF PASS.
