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

* operating points of the steering pull-ups and of the preamp, which is enabled for this one point
.control
alterparam pre=1
reset
op
* the drawn core's devices are renumbered by extraction, so the pull-up is read from its nodes
let pullup_vgs = v(xlna.xcore.steer_a_n) - v(xlna.xcore.vcas)
let bus_on_drop = v(xlna.xcore.vcas) - v(xlna.xcore.bus_a_out)
let vcas = v(xlna.xcore.vcas)
let pair_vgs = @m.xlna.xpre.xin_rep0.msky130_fd_pr__pfet_01v8_lvt[vgs]
let pair_vth = @m.xlna.xpre.xin_rep0.msky130_fd_pr__pfet_01v8_lvt[vth]
let pair_vds = @m.xlna.xpre.xin_rep0.msky130_fd_pr__pfet_01v8_lvt[vds]
let tail_vds = @m.xlna.xpre.xtail1.msky130_fd_pr__pfet_01v8_lvt[vds]
print vcas pullup_vgs bus_on_drop pair_vgs pair_vth pair_vds tail_vds
alterparam pre=0
reset
.endc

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
.endc
.end
