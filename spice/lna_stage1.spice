.subckt lna_stage1 rf_in src tank g3 ib1 vbp en vdd vdd1 vss

* input
xcblock gate1 rf_in sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, a few ohms against the input network, bottom plate on rf_in beside the pad
xrbias bias1 gate1 vss sky130_fd_pr__res_high_po w=1 l=29.57 $ 10k, 15k left s11 above 1 near 0.3 GHz
xcgs gate1 source1 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8 $ 0.095 pF, sets the real part with a 0.75 nH ls, 7.8 um before the drawn layout added about 24 fF to gate1
xm1 drain1 gate1 source1 vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=20 ad=13.05 as=19.575 pd=95.8 ps=143.7 $ 3.5 mA at gm/id 7.8, more gm for the same gate capacitance, five islands of four 4.5 um fingers
xm2 tank vdd drain1 vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.3 nf=25 ad=45.24 as=45.24 pd=319.54 ps=319.54 $ lvt, 12 uA/um, drain1 stays above 0.75 V at ss_cold

* dc degeneration
* m1 and mb1 sit near gm/id 11 at ff_cold, where their threshold mismatch alone gave about 4 % sigma.
* five units under m1 and one under mb1 divide it by 1 + gm r, 2.6 at tt and 3.2 at ff_cold,
* and the mim shorts them at 2.4 GHz. at w 4 um the units' own mismatch gave 0.6 % of the pair, so they are w 8 um.
xrdeg0 source1 src vss sky130_fd_pr__res_high_po w=8 l=6.05 $ 300 ohm a unit, 60 ohm for the five, 0.21 V at 3.5 mA
xrdeg1 source1 src vss sky130_fd_pr__res_high_po w=8 l=6.05
xrdeg2 source1 src vss sky130_fd_pr__res_high_po w=8 l=6.05
xrdeg3 source1 src vss sky130_fd_pr__res_high_po w=8 l=6.05
xrdeg4 source1 src vss sky130_fd_pr__res_high_po w=8 l=6.05
xcdeg src source1 sky130_fd_pr__cap_mim_m3_1 w=173 l=173 $ 60 pF, 40 pF left s11 above 1 near 0.4 GHz, bottom plate on source1 under m1

* load and coupling
xctank tank vdd1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.15 pF, centres the l1 tank at 2.44 GHz
* r1 is n diffusion, which spreads 7 % between res corners against 14.5 % for res_high_po, and whose
* tc1 of 1.4e-3 raises the gain where it is lowest, at 85 C
xrdeq tank vdd1 vss sky130_fd_pr__res_generic_nd w=10 l=6.0 $ about 72 ohm, loaded q 1.4
xccouple tank g3 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, large against cgs of m3

* bias device and cascode copy
xmb1 mirror1 bias1 source_mb1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32 $ 1:5 of m1, one finger between each pair of m1 islands
xrdegb source_mb1 src vss sky130_fd_pr__res_high_po w=8 l=6.05 $ one degeneration unit, returned to src to copy the drop across ls
xmb1c ib1 vdd mirror1 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 nf=5 ad=10.44 as=10.44 pd=73.74 ps=73.74 $ 1:5 of m2, copies drain1

* gate loop
* the cascode gate is at vdd, so mb1 cannot be diode-connected through it. this loop drives bias1
* and holds ib1 0.54 to 0.69 V under vdd over the corners and crossings, above the 0.5 V that the
* pmos output needs and below the drop that leaves the copy cascode in saturation.
* the drop is the vsg of a standard pmos less the vgs of an lvt follower, so their thresholds
* track over process and temperature, where one lvt pmos alone spread 0.42 to 0.89 V.
* the follower's body is its source, in an isolated p-well (deep n-well), because body effect
* took 70 mV off the drop from 1.49 to 1.98 V and left the copy cascode in triode at 1.49 V.
xmsense vdd ib1 shift shift sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ weak inversion, 3 to 5 uA
xmshift shift shift_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower sink, 1:1 copy of the feed at l 2 so its current holds over the supply
xmshift_bias shift_bias shift_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed feed_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a quarter of the pull-up
xmcompare sense1 shift vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.7 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ sets the drop, wide for its matching
xmsensen sense1 sense1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror inverts the sense
xmdrive bias1 sense1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the pull-up is a copy of the dac unit current, not a resistor from vdd, so the sense current and
* the drop of ib1 under vdd stay put as vdd rises after the trim
xpull pull_drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2 $ 12 to 20 uA over the corners and crossings
xccomp bias1 ib1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, splits the poles of ib1 and bias1

* start-up kick
* the pull-up alone took 0.3 to 0.55 us to raise bias1 through the 4 pF input block, while the
* ib1 output sat in triode and moved the gate line of the mirror. while ib1 is near vdd the
* compare copy is off, the sink pulls kick low and the kick device charges bias1 at about 0.1 mA.
* it lets go once ib1 leaves triode, and in regulation its gate sits at vdd.
xmkick_sense kick shift vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ a quarter of the compare device, 3 to 5 times the sink
xmkick_sink kick shift_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of the feed
xmkick bias1 kick vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable
* with en low the loop and its feeds carry no current, and bias1 is held at vss, so m1 and mb1 are off
xmen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the switches sit in the drains, where their drop does not move the copied currents with vdd
xmpull_on bias1 en_n pull_drain vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfeed_on shift_bias en_n feed_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff bias1 en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmshift_off shift en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkick_off kick en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends lna_stage1
