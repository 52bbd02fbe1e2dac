.subckt lna_ref vbp vbpc vdd vss
* start-up
xstart_up0 start_mid vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up
xstart_up1 start vss start_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stacked, lvt is binned to l 20
xstart_kick vdd start sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, start follows a fast ramp
xstart_sense start sum vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 $ releases once the summed current flows
xstart_pgate pgate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a few uA into the core
xstart_cascode vbpc start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ opens the cascodes
xstart_vbp vbp start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pre-slews the dac gate bus

* ptat core
xmirror_a0 core_a pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt for headroom, l 4 for output resistance
xmirror_a1 core_a pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmirror_b0 core_b pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmirror_b1 core_b pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xcascode_a pgate vbpc core_a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ l 2 for output resistance
xcascode_b ngate vbpc core_b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpair_one ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 1 of the 1:8 pair, weak inversion at 3.3 uA
xpair_eight0 pair_drain ngate degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 8 of the 1:8 pair
xpair_eight1 pair_drain ngate degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpair_eight2 pair_drain ngate degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpair_eight3 pair_drain ngate degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpair_eight4 pair_drain ngate degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpair_eight5 pair_drain ngate degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpair_eight6 pair_drain ngate degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpair_eight7 pair_drain ngate degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpair_cascode pgate ncascode pair_drain vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ holds the pair drain against vdd
xdegen degen vss vss sky130_fd_pr__res_high_po w=1 l=60.2 $ ptat part, about 66 mV across 20 kohm

* nmos cascode bias
xncascode_src0 ncascode pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ copy of the core current
xncascode_src1 ncascode pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xncascode_res ncascode ncascode_diode vss sky130_fd_pr__res_high_po w=1 l=145 $ about 0.15 V of drain for the nmos sinks
xncascode_diode ncascode_diode ncascode_diode vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* ctat, vgs over resistor
xctat_bias0 ctat_gate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ feeds the vgs device with the core current
xctat_bias1 ctat_gate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xctat_vgs ctat_gate ctat_source vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ lvt, low density for a steeper vgs tc
xctat_follower ctat_pgate ctat_gate ctat_source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ lvt for headroom under ctat_pgate
xctat_res ctat_source vss vss sky130_fd_pr__res_high_po w=0.5 l=112.9 $ about 5.3 uA, 65% of the sum at 27 C
xctat_comp ctat_gate vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, dominant pole of the follower loop, crossing near 7 MHz
xctat_mirror0 ctat_drain ctat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ same unit as the core mirror
xctat_mirror1 ctat_drain ctat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xctat_cascode ctat_pgate vbpc ctat_drain vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2

* sum of ptat and ctat
xsum_ptat0 sum_ptat pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1:1 ptat copy
xsum_ptat1 sum_ptat pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsum_ptat_cascode sum vbpc sum_ptat vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsum_ctat0 sum_ctat ctat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1:1 ctat copy
xsum_ctat1 sum_ctat ctat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsum_ctat_cascode sum vbpc sum_ctat vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
xsum_diode0 sum sum vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 4 units, matched to the output sinks
xsum_diode1 sum sum vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xsum_diode2 sum sum vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xsum_diode3 sum sum vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6

* dac cascode bias
* the sinks mirror the uncascoded copy above, not ngate, because with ngate the cell has a second stable state with pgate near 0 and the cascodes starved
xcascode_res vdd cascode_top vss sky130_fd_pr__res_high_po w=1 l=75 $ unit drain about 0.3 V below vdd
xcascode_diode vbpc vbpc cascode_top vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.7 ps=34.3 $ same l and finger width as the dac cascodes
xcascode_sink0 vbpc ncascode_diode vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 4 x core current, taken from an uncascoded copy
xcascode_sink1 vbpc ncascode_diode vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcascode_sink2 vbpc ncascode_diode vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcascode_sink3 vbpc ncascode_diode vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* output diode, 16 dac units
xunit0 unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the dac unit, 0.533 uA each
xunit1 unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit2 unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3 unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4 unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit5 unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit6 unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit7 unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit8 unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit9 unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit10 unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit11 unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit12 unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit13 unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit14 unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit15 unit_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit_cascode vbp vbpc unit_drain vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ as the dac cascodes, 1 um of width a unit
xout_sink0 out_sink sum vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 1:1 with the sum diode
xout_sink1 out_sink sum vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xout_sink2 out_sink sum vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xout_sink3 out_sink sum vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xout_cascode vbp ncascode out_sink vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2 $ vbp is 0.36 V at ss, 1.62 V, -40 C
.ends
