.subckt lna_core g3 out dump idac ib1 rep steer_a steer_b steer_c en vdd vss

* enable
xmenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoffn ngate en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff3 bias3 en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias3 would float to vdd

* nmos input, self-biased cascode
xrnc idac ngate vss sky130_fd_pr__res_high_po w=1 l=38.8 $ 13k, unit drains about 0.2 V, to leave xmnoutc more of the low supply
xmninc ngate idac nsource0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, idac about 0.8 V
xmnin nsource0 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input unit, lvt at l 1 for matching
xmnoutc pcasc idac nsource1 vss sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ same width a unit as the input cascode
xmnout0 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:12 of the input, feeds the twelve-unit pmos diode
xmnout1 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnout2 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnout3 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnout4 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnout5 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnout6 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnout7 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnout8 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnout9 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnout10 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnout11 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos input, self-biased cascode
* the diode runs at twelve units so that the gate line of all 106 units settles within the 150 ns
* trial. with four units on 70 its 45 ns time constant left rep 5 mV short of a 65 mV step at ff_hot,
* and twelve on 106 keep the eight-unit ratio that cured it.
xrpc0 pgate pcasc vss sky130_fd_pr__res_high_po w=1 l=9.59 $ 3.5k, three in parallel at 240 uA, unit drains about 0.35 V under vdd
xrpc1 pgate pcasc vss sky130_fd_pr__res_high_po w=1 l=9.59
xrpc2 pgate pcasc vss sky130_fd_pr__res_high_po w=1 l=9.59
xmpin0 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit, 20 uA at gm/id 7, one finger so that the layout extracts one device a unit
xmpin1 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpin2 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpin3 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpin4 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpin5 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpin6 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpin7 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpin8 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpin9 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpin10 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpin11 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpinc pgate pcasc psource0 vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=10 ad=69.6 as=83.52 pd=482.9 ps=579.48 $ 40 um a unit at l 1 in ten 48 um fingers, the density of every output cascode, so each output copies the diode drain

* ib1 output, 35 units
xmpib10 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib11 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib12 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib13 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib14 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib15 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib16 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib17 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib18 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib19 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib110 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib111 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib112 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib113 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib114 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib115 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib116 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib117 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib118 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib119 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib120 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib121 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib122 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib123 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib124 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib125 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib126 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib127 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib128 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib129 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib130 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib131 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib132 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib133 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib134 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpib1c ib1 pcasc psource_ib1 vdd sky130_fd_pr__pfet_01v8_lvt w=1400 l=1 nf=28 ad=203 as=217.5 pd=1408.12 ps=1508.7 $ 40 um a unit in 50 um fingers, as the diode cascode

* bias3 output, 49 units and the shift unit
xmpbias30 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias31 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias32 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias33 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias34 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias35 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias36 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias37 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias38 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias39 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias310 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias311 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias312 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias313 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias314 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias315 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias316 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias317 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias318 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias319 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias320 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias321 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias322 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias323 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias324 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias325 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias326 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias327 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias328 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias329 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias330 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias331 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias332 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias333 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias334 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias335 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias336 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias337 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias338 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias339 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias340 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias341 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias342 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias343 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias344 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias345 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias346 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias347 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias348 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpbias3c cascode3 pcasc psource_bias3 vdd sky130_fd_pr__pfet_01v8_lvt w=1960 l=1 nf=40 ad=284.2 as=298.41 pd=1971.6 ps=2070.06 $ 40 um a unit in 49 um fingers
* the 50th unit, uncascoded, carries the level shift from bias3 down to cascode3 and then joins
* the others in mb3, so mb3 still takes 50 units while its gate sits 0.4 V above the cascode drain.
* it is drawn at the unit's w/l with l 4 um, which halves the drift of its current with vdd.
xmpshift3 bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=7.25 pd=45.8 ps=58.0

* vcas reference, 1 unit
* uncascoded, because vcas_ref sits within 0.3 V of vdd at ss. its current only sets the replica
* voltage, and m3 and mb3 see the same vcas, so the drift of this unit with vdd moves neither branch.
xmpvcas0 vcas_ref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* rep output, 8 units
* one unit gave 1.1 % sigma against the outputs, the largest term of the calibration. eight units
* average it, and the preamp senses them with eight copies of the reference resistor in parallel.
xmprep0 psource_rep pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprep1 psource_rep pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprep2 psource_rep pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprep3 psource_rep pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprep4 psource_rep pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprep5 psource_rep pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprep6 psource_rep pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprep7 psource_rep pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprepc rep pcasc psource_rep vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=8 ad=46.4 as=58 pd=322.32 ps=402.9 $ one 40 um finger a unit

* stage 2 bias
xmb3 mirror3 bias3 source_mb3 vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 nf=4 ad=2.436 as=3.654 pd=17.96 ps=26.94 $ 1:2.5 of m3 at its finger width, since 1:5 left 2.0 to 2.6 % sigma on the pair
xmb3c cascode3 vcas mirror3 vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.3 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ 1:2.5 of the four cg units in 12 um fingers
xrdegb30 source_mb3 vss vss sky130_fd_pr__res_high_po w=8 l=8.57 $ two degeneration units, 1:2.5 of those under m3
xrdegb31 source_mb3 vss vss sky130_fd_pr__res_high_po w=8 l=8.57

* level shift
* one unit through 18.5k holds cascode3 about 0.4 V under bias3, so the 49-unit output keeps 0.6 V
* under vdd at 1.49 V. the mim makes the pair a plain diode above a few mhz.
xrshift3 bias3 cascode3 vss sky130_fd_pr__res_high_po w=1 l=55.7
xcshift3 bias3 cascode3 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* start-up
* conducts only while vcas is far below cascode3. after en it lifts vcas from the 49-unit output
* until the regulator's input pair comes on near 0.8 V, so that output leaves triode sooner
xmstart3 cascode3 cascode3 vcas vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xrb3 bias3 g3 vss sky130_fd_pr__res_high_po w=1 l=29.57 $ 10k

* cascode gate reference
xmvrep vcas_ref vcas_ref vrep vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.3 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ cg replica at the current density of the cg units
xrvcas vrep vss vss sky130_fd_pr__res_high_po w=1 l=80.3 $ 26.5k, drain3 sits at the degeneration drop plus 0.3 to 0.35 V
xcvref vcas_ref vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF, 4 ns with the replica

* vcas regulator
* a gain change turns on up to two gate buses of about 1.2 pF each, which take some 3 pC from vcas.
* the replica's 20 uA alone let vcas fall by 0.5 V and drain3 pull m3 out of saturation for 0.3 us.
xmrtail rtail ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two mirror units, 40 uA, so ry reaches the pass threshold soon after en
xmrref ry vcas_ref rtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regular vt, so rtail sits low enough for the lvt loads at 1.62 V and ss_cold
xmrfb rd vcas rtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrld rd rd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrlo ry rd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* l 0.5, since the lvt threshold at l 0.35 falls so far at ff_hot that ry would sit within 0.1 V of vdd
* and starve xmrlo. 0.8 mA at 0.95 V of gate drive at ss_cold
xmrpass vcas ry vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=126.96 ps=148.12
xmrbleed0 vcas ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ three units hold the pass device's gm, and the output pole, above the crossing
xmrbleed1 vcas ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrbleed2 vcas ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmroff ry en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xccomp rz vcas sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1 pF miller, which also carries a dip of vcas straight to the pass gate
xrz ry rz vss sky130_fd_pr__res_high_po w=1 l=6 $ 2k moves the miller zero into the left half-plane
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, carries the first nanoseconds of a bus edge

* stage 2
xm3 drain3 g3 source3 vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=10 ad=6.09 as=7.308 pd=44.9 ps=53.88 $ 2.5 mA at gm/id 6
* dc degeneration, as under m1: it divides the threshold mismatch of the pair by 1 + gm r, about 2.2 at tt.
* the units are w 8 um, as under m1.
xrdeg30 source3 vss vss sky130_fd_pr__res_high_po w=8 l=8.57 $ 400 ohm a unit, 80 ohm for the five
xrdeg31 source3 vss vss sky130_fd_pr__res_high_po w=8 l=8.57
xrdeg32 source3 vss vss sky130_fd_pr__res_high_po w=8 l=8.57
xrdeg33 source3 vss vss sky130_fd_pr__res_high_po w=8 l=8.57
xrdeg34 source3 vss vss sky130_fd_pr__res_high_po w=8 l=8.57
* the bypass holds the source impedance at the 20 mhz tone spacing to the 44 ohm that 45 ohm and
* 40 pF gave, since the second-order current there mixes back into the low-gain iip3
xcdeg3a source3 vss sky130_fd_pr__cap_mim_m3_1 w=138 l=138 $ 38 pF each, 152 pF for the four
xcdeg3b source3 vss sky130_fd_pr__cap_mim_m3_1 w=138 l=138
xcdeg3c source3 vss sky130_fd_pr__cap_mim_m3_1 w=138 l=138
xcdeg3d source3 vss sky130_fd_pr__cap_mim_m3_1 w=138 l=138
* common-gate units, 625 uA each at 12.5 uA/um, l 0.3 so that xmb3c copies drain3.
* 12.5 um fingers, two and a half times the first cut, cut the devices that extraction gives.
xmaout out bus_a_out drain3 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.3 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74 $ 1 unit
xmadump dump bus_a_dump drain3 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.3 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74 $ twin of the output device, so the m3 current is steered and not switched
xmbout out bus_b_out drain3 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.3 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74 $ 1 unit
xmbdump dump bus_b_dump drain3 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.3 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74
xmcout out bus_c_out drain3 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.3 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9 $ 2 units
xmcdump dump bus_c_dump drain3 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.3 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9

* steering drivers
* the pull-ups ramp a bus in about 20 ns, which the regulator follows. the pull-downs are slower
* still, so a segment's rising bus is up before its falling bus lets go and drain3 holds.
xmainvp steer_a_n steer_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmainvn steer_a_n steer_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmaoutp bus_a_out steer_a_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, well at vcas
xmaoutn bus_a_out steer_a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmadumpp bus_a_dump steer_a vcas vcas sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmadumpn bus_a_dump steer_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcaout bus_a_out vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.06 pF, rf ground of the cg gates
xcadump bus_a_dump vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xmbinvp steer_b_n steer_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbinvn steer_b_n steer_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmboutp bus_b_out steer_b_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboutn bus_b_out steer_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbdumpp bus_b_dump steer_b vcas vcas sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbdumpn bus_b_dump steer_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbout bus_b_out vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcbdump bus_b_dump vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xmcinvp steer_c_n steer_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcinvn steer_c_n steer_c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcoutp bus_c_out steer_c_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcoutn bus_c_out steer_c_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcdumpp bus_c_dump steer_c vcas vcas sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcdumpn bus_c_dump steer_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xccout bus_c_out vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xccdump bus_c_dump vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23

.ends lna_core
