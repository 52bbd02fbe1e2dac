.subckt lna_por rst_n vbp vdd vss

* supply divider, its bottom segment shorted until vdd is good
xdiv_top vdd div vss sky130_fd_pr__res_high_po w=1 l=93 $ sets the trip point against the bandgap comparison
xdiv_bottom div div_low vss sky130_fd_pr__res_high_po w=1 l=370 $ with the top, puts the release near 1.53 V
xdiv_hyst div_low vss vss sky130_fd_pr__res_high_po w=1 l=140 $ shorted below the trip, about 75 mV of hysteresis
xhyst_switch div_low vdd_ok_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kohm against 45 kohm

* bandgap comparison, 1:24 pnp pair at a 4:1 current ratio, so the pair sees ut ln 96
xfeed_one div node_one vss sky130_fd_pr__res_high_po w=0.5 l=57 $ one feed unit, four in the other branch
xfeed_array0 div feed1 vss sky130_fd_pr__res_high_po w=0.5 l=57
xfeed_array1 feed1 feed2 vss sky130_fd_pr__res_high_po w=0.5 l=57
xfeed_array2 feed2 feed3 vss sky130_fd_pr__res_high_po w=0.5 l=57
xfeed_array3 feed3 node_array vss sky130_fd_pr__res_high_po w=0.5 l=57
xptat node_array emitter_array vss sky130_fd_pr__res_high_po w=1 l=242 $ about 1.5 uA at the trip, low enough in impedance to follow a 0.1 us ramp
xq_one0 vss vss node_one sky130_fd_pr__pnp_05v5_W0p68L0p68 $ small devices, so the emitters charge fast on a 0.1 us ramp
xq_one1 vss vss node_one sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array0 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array1 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array2 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array3 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array4 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array5 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array6 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array7 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array8 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array9 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array10 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array11 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array12 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array13 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array14 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array15 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array16 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array17 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array18 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array19 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array20 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array21 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array22 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array23 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array24 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array25 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array26 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array27 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array28 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array29 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array30 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array31 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array32 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array33 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array34 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array35 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array36 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array37 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array38 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array39 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array40 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array41 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array42 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array43 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array44 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array45 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array46 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68
xq_array47 vss vss emitter_array sky130_fd_pr__pnp_05v5_W0p68L0p68

* comparator bias
xbias_res vdd bias vss sky130_fd_pr__res_high_po w=0.5 l=577 $ about 2 uA at the trip
xbias_diode bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit

* comparator, nmos pair whose output stays low while the pmos loads lack headroom
xtail0 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four bias units, for a fast release on a 0.1 us ramp
xtail1 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpair_array load node_array tail vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ nfet for its low threshold mismatch, weak inversion, pair offset near 0.7 mV
xpair_one out node_one tail vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xload_diode load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt for headroom at ss and -40 C, w/l 0.5 for a gm a quarter of the pair's
xload_mirror out load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xout_hold out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ starts low on a fast ramp

* gain stage
xgain vdd_ok_b out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the load's w/l for a one-unit sink, and small so the comparator output slews fast
xgain_sink vdd_ok_b bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit
xgain_hold vdd_ok_b vdd sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ starts high on a fast ramp
xok_p vdd_ok vdd_ok_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l 0.5 keeps the crowbar current small on slow ramps
xok_n vdd_ok vdd_ok_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference good: eight dac units into a resistor
xcopy0 ref_sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dac unit, eight of them give about 0.85 V across the sense resistor
xcopy1 ref_sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy2 ref_sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy3 ref_sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy4 ref_sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy5 ref_sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy6 ref_sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy7 ref_sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_res ref_sense vss vss sky130_fd_pr__res_high_po w=0.5 l=308 $ same material as the reference, so the drop tracks its voltage
xgood_p ref_low ref_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, trips near 0.5 V
xgood_n ref_low ref_sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgood_hold ref_low vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ starts high on a fast ramp

* release when vdd and the reference are both good
xand_n0 rst_b vdd_ok and_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plain nand2 and inverter, near minimum size
xand_n1 and_mid ref_good vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xand_p0 rst_b vdd_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xand_p1 rst_b ref_good vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_p ref_good ref_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_n ref_good ref_low vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout_p rst_n rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n rst_n rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wiring
cw_node_one node_one vss 3f
cw_node_array node_array vss 3f
cw_out out vss 2f
cw_rst_n rst_n vss 5f
.ends lna_por
