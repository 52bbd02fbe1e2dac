.subckt lna_core g3 out dump idac ib1 rep steer_a steer_b steer_c en vdd vss

* enable
xmenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoffn ngate en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff3 bias3 en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias3 would float to vdd

* nmos input, self-biased cascode
xrnc idac ngate vss sky130_fd_pr__res_high_po w=1 l=48.01 $ 16k, input drain about 0.28 V
xmninc ngate idac nsource0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, idac about 0.8 V
xmnin nsource0 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input unit, lvt at l 1 for matching
xmnoutc pcasc idac nsource1 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ same width a unit as the input cascode
xmnout0 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:8 of the input, feeds the eight-unit pmos diode
xmnout1 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnout2 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnout3 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnout4 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnout5 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnout6 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnout7 nsource1 ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos input, self-biased cascode
* the diode runs at eight units so that the gate line of all 70 units settles within the 150 ns
* trial. with four units its 45 ns time constant left rep 5 mV short of a 65 mV step at ff_hot.
xrpc0 pgate pcasc vss sky130_fd_pr__res_high_po w=1 l=9.59 $ 1.75k with its twin at 160 uA, unit drains about 0.35 V under vdd
xrpc1 pgate pcasc vss sky130_fd_pr__res_high_po w=1 l=9.59
xmpin0 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit, 20 uA at gm/id 7
xmpin1 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpin2 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpin3 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpin4 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpin5 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpin6 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpin7 psource0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpinc pgate pcasc psource0 vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 $ 40 um a unit at l 1, the density of every output cascode, so each output copies the diode drain

* ib1 output, 35 units
xmpib10 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib11 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib12 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib13 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib14 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib15 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib16 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib17 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib18 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib19 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib110 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib111 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib112 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib113 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib114 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib115 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib116 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib117 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib118 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib119 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib120 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib121 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib122 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib123 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib124 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib125 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib126 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib127 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib128 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib129 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib130 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib131 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib132 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib133 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib134 psource_ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpib1c ib1 pcasc psource_ib1 vdd sky130_fd_pr__pfet_01v8_lvt w=1400 l=1 nf=140 ad=203 as=205.9 pd=1440.6 ps=1461.18 $ 40 um a unit, as the diode cascode

* bias3 output, 25 units
xmpbias30 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias31 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias32 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias33 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias34 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias35 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias36 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias37 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias38 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias39 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias310 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias311 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias312 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias313 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias314 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias315 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias316 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias317 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias318 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias319 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias320 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias321 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias322 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias323 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias324 psource_bias3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpbias3c bias3 pcasc psource_bias3 vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58 $ 40 um a unit, as the diode cascode

* vcas output, 1 unit
xmpvcas0 psource_vcas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ one unit, 20 uA into the vcas replica
xmpvcasc vcas pcasc psource_vcas vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* rep output, 1 unit
xmprep0 psource_rep pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ one unit, so rep is 1 x the dac current
xmprepc rep pcasc psource_rep vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* stage 2 bias
xmb3 mirror3 bias3 vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=2 ad=1.218 as=2.436 pd=8.98 ps=17.96 $ 1:5 of m3, same fingers
xmb3c bias3 vcas mirror3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 1:5 of the four cg units
xrb3 bias3 g3 vss sky130_fd_pr__res_high_po w=1 l=29.57 $ 10k

* cascode gate
xmvrep vcas vcas vrep vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cg replica
xrvcas vrep vss vss sky130_fd_pr__res_high_po w=1 l=72.6 $ 24k, m3 drain about 0.38 V
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, holds vcas while the buses switch

* stage 2
xm3 drain3 g3 vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 nf=10 ad=6.09 as=7.308 pd=44.9 ps=53.88 $ 2.5 mA at gm/id 6
* common-gate units, 625 uA each at 12.5 uA/um, l 0.3 so that xmb3c copies drain3
xmaout out bus_a_out drain3 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.3 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 1 unit
xmadump dump bus_a_dump drain3 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.3 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ twin of the output device, so the m3 current is steered and not switched
xmbout out bus_b_out drain3 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.3 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 1 unit
xmbdump dump bus_b_dump drain3 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.3 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xmcout out bus_c_out drain3 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.3 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ 2 units
xmcdump dump bus_c_dump drain3 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.3 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* steering drivers
xmainvp steer_a_n steer_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmainvn steer_a_n steer_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmaoutp bus_a_out steer_a_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, well at vcas
xmaoutn bus_a_out steer_a_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmadumpp bus_a_dump steer_a vcas vcas sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmadumpn bus_a_dump steer_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcaout bus_a_out vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.06 pF, rf ground of the cg gates
xcadump bus_a_dump vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xmbinvp steer_b_n steer_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbinvn steer_b_n steer_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmboutp bus_b_out steer_b_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmboutn bus_b_out steer_b_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbdumpp bus_b_dump steer_b vcas vcas sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbdumpn bus_b_dump steer_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbout bus_b_out vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcbdump bus_b_dump vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xmcinvp steer_c_n steer_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcinvn steer_c_n steer_c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcoutp bus_c_out steer_c_n vcas vcas sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcoutn bus_c_out steer_c_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcdumpp bus_c_dump steer_c vcas vcas sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcdumpn bus_c_dump steer_c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xccout bus_c_out vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xccdump bus_c_dump vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23

.ends lna_core
