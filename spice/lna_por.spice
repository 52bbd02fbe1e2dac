.subckt lna_por rst_n en vbp vdd vss

* supply divider, its bottom tap shorted until vdd is good
xdiv_top vdd div vss sky130_fd_pr__res_high_po w=0.5 l=93 $ divider sets the trip point against the bandgap voltage
xdiv_bottom div div_low vss sky130_fd_pr__res_high_po w=0.5 l=372
xdiv_hyst div_low vss vss sky130_fd_pr__res_high_po w=0.5 l=126 $ shorted below the trip, about 80 mV of hysteresis
xhyst_switch div_low vdd_ok_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kohm against 82 kohm

* bandgap comparison, 1:8 pnp pair
xfeed_one div node_one vss sky130_fd_pr__res_high_po w=0.5 l=238 $ equal feeds, so the branch currents are equal at the trip
xfeed_eight div node_eight vss sky130_fd_pr__res_high_po w=0.5 l=238
xptat node_eight emitter_eight vss sky130_fd_pr__res_high_po w=0.5 l=41.5 $ carries ut ln 8, about 2 uA at the trip
xq_one vss vss node_one sky130_fd_pr__pnp_05v5_W3p40L3p40 $ large device, whose ikf stays far above 2 uA
xq_eight0 vss vss emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_eight1 vss vss emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_eight2 vss vss emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_eight3 vss vss emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_eight4 vss vss emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_eight5 vss vss emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_eight6 vss vss emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_eight7 vss vss emitter_eight sky130_fd_pr__pnp_05v5_W3p40L3p40

* comparator bias
xbias_diode bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, so the bias holds at 1.4 V and -40 C
xbias_res bias vss vss sky130_fd_pr__res_high_po w=0.5 l=150 $ about 8 uA at the trip, for a fast decision near the trip

* comparator, lvt pmos pair for headroom under the 0.75 V emitters at -40 C
xtail tail bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with the bias diode
xpair_eight load node_eight tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, offset near 1 mV
xpair_one out_one node_one tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_diode load load vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, for gain and a small load offset
xload_mirror out_one load vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_one_hold out_one vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ starts low on a fast ramp

* gain stage
xgain_load vdd_ok_b bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with the bias diode, so the gain stage trips at the load current
xgain vdd_ok_b out_one vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while out_one sits under its threshold, so vdd_ok_b defaults high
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

* release when vdd, the reference and en are all good
xand_n0 rst_b vdd_ok and_mid0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plain nand3 and inverter, near minimum size
xand_n1 and_mid0 en and_mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xand_n2 and_mid1 ref_good vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xand_p0 rst_b vdd_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xand_p1 rst_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xand_p2 rst_b ref_good vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_p ref_good ref_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_n ref_good ref_low vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xout_p rst_n rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n rst_n rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wiring
cw_node_one node_one vss 3f
cw_node_eight node_eight vss 3f
cw_out_one out_one vss 2f
cw_rst_n rst_n vss 5f
.ends lna_por
