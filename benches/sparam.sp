lna s-parameters in every gain step, after a trim search
.param vdd=1.8 iref_ua=20
.include ../spice/lna.spice
.include board.inc
.include controls.inc

xlna rf_in rf_out vdd vdd1 vdd2 0 iref l_en l_code4 l_code3 l_code2 l_code1 l_code0 l_half
+ l_pre_en l_latch_clk l_steer_c l_steer_b l_steer_a l_cmp l_rst_n lna
vsup sup 0 {vdd}
vsup1 sup1 0 {vdd}
vsup2 sup2 0 {vdd}
vport1 port_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.include trim.inc

.control
sp lin 9 2.40e9 2.48e9
wrdata band_hg.txt s_1_1 s_2_1 s_1_2 s_2_2
sp dec 40 0.1e9 20e9
wrdata wide_hg.txt s_1_1 s_2_1 s_1_2 s_2_2

* gain from the incident wave, half the port emf, to the gate of m3
ac lin 3 2.40e9 2.48e9
meas ac g3_at_emf_db find vdb(xlna.g3) at=2.44e9
let g3_gain_db = g3_at_emf_db + 6.0206
print g3_gain_db

alterparam sc=0
reset
sp lin 9 2.40e9 2.48e9
wrdata band_mg.txt s_1_1 s_2_1 s_1_2 s_2_2
sp dec 40 0.1e9 20e9
wrdata wide_mg.txt s_1_1 s_2_1 s_1_2 s_2_2

alterparam sb=0
reset
sp lin 9 2.40e9 2.48e9
wrdata band_lg.txt s_1_1 s_2_1 s_1_2 s_2_2
sp dec 40 0.1e9 20e9
wrdata wide_lg.txt s_1_1 s_2_1 s_1_2 s_2_2
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
