lna block runs of the behavioural model, after a trim search
.param vdd=1.8 iref_ua=20
.include ../spice/lna.spice
.include board.inc
.include controls.inc

xlna rf_in rf_out vdd vdd1 vdd2 0 iref l_en l_code4 l_code3 l_code2 l_code1 l_code0 l_half
+ l_pre_en l_latch_clk l_steer_c l_steer_b l_steer_a l_cmp l_rst_n lna
vsup sup 0 {vdd}
vsup1 sup1 0 {vdd}
vsup2 sup2 0 {vdd}
* the port sources hold 50 ohm in every analysis and make no noise
vport1 port_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.include trim.inc

.control
set wr_vecnames
set wr_singlescale

* operating points of m1 and m3
op
let m1_vgs = v(xlna.xs1.gate1) - v(xlna.xs1.source1)
let m1_vds = v(xlna.xs1.drain1) - v(xlna.xs1.source1)
let m1_vbs = 0 - v(xlna.xs1.source1)
let m3_vgs = v(xlna.g3) - v(xlna.xcore.source3)
let m3_vds = v(xlna.xcore.drain3) - v(xlna.xcore.source3)
let m3_vbs = 0 - v(xlna.xcore.source3)
print m1_vgs m1_vds m1_vbs m3_vgs m3_vds m3_vbs

* transistor s21, high gain
sp lin 9 2.40e9 2.48e9
wrdata s21_hg.txt s_2_1

* noise, high gain
noise v(rf_out) vport1 lin 9 2.40e9 2.48e9 1
setplot previous
wrdata noise_hg.txt all

* stage 1 from the port, and stage 2 from g3, in each step
ac lin 51 2.2e9 2.7e9
wrdata port_hg.txt v(xlna.g3) v(rf_out)
alter vport1 acmag = 0
alter @i.xlna.iinject[acmag] = 1
ac lin 51 2.2e9 2.7e9
wrdata inject_hg.txt v(xlna.g3) v(rf_out)

alterparam sc=0
reset
alter vport1 acmag = 0
alter @i.xlna.iinject[acmag] = 1
ac lin 51 2.2e9 2.7e9
wrdata inject_mg.txt v(xlna.g3) v(rf_out)

* low gain, where the iip3 is judged
alterparam sb=0
reset
alter vport1 acmag = 0
alter @i.xlna.iinject[acmag] = 1
ac lin 51 2.2e9 2.7e9
wrdata inject_lg.txt v(xlna.g3) v(rf_out)

* intermodulation responses for tones at 2.43 and 2.45 GHz, the tones of the two-tone bench. the bench
* places iinject_m1 and iinject_m3 across the channels of m1 and m3, and each is driven alone at the
* difference (20 MHz) and sum frequencies of the tones and at the products (2.41 and 2.47 GHz)
alter @i.xlna.iinject[acmag] = 0
alter vport1 acmag = 1
ac lin 3 2.43e9 2.45e9
wrdata linear_port.txt v(xlna.xs1.gate1) v(xlna.xs1.drain1) v(xlna.xs1.source1) v(xlna.g3) v(xlna.xcore.drain3) v(xlna.xcore.source3) v(rf_out)
alter vport1 acmag = 0

alter @i.xlna.xs1.iinject_m1[acmag] = 1
ac lin 1 20e6 20e6
wrdata linear_m1_difference.txt v(xlna.xs1.gate1) v(xlna.xs1.drain1) v(xlna.xs1.source1) v(xlna.g3) v(xlna.xcore.drain3) v(xlna.xcore.source3) v(rf_out)
ac lin 3 4.86e9 4.90e9
wrdata linear_m1_sum.txt v(xlna.xs1.gate1) v(xlna.xs1.drain1) v(xlna.xs1.source1) v(xlna.g3) v(xlna.xcore.drain3) v(xlna.xcore.source3) v(rf_out)
ac lin 7 2.41e9 2.47e9
wrdata linear_m1_products.txt v(xlna.xs1.gate1) v(xlna.xs1.drain1) v(xlna.xs1.source1) v(xlna.g3) v(xlna.xcore.drain3) v(xlna.xcore.source3) v(rf_out)
alter @i.xlna.xs1.iinject_m1[acmag] = 0

alter @i.xlna.xcore.iinject_m3[acmag] = 1
ac lin 1 20e6 20e6
wrdata linear_m3_difference.txt v(xlna.xs1.gate1) v(xlna.xs1.drain1) v(xlna.xs1.source1) v(xlna.g3) v(xlna.xcore.drain3) v(xlna.xcore.source3) v(rf_out)
ac lin 3 4.86e9 4.90e9
wrdata linear_m3_sum.txt v(xlna.xs1.gate1) v(xlna.xs1.drain1) v(xlna.xs1.source1) v(xlna.g3) v(xlna.xcore.drain3) v(xlna.xcore.source3) v(rf_out)
ac lin 7 2.41e9 2.47e9
wrdata linear_m3_products.txt v(xlna.xs1.gate1) v(xlna.xs1.drain1) v(xlna.xs1.source1) v(xlna.g3) v(xlna.xcore.drain3) v(xlna.xcore.source3) v(rf_out)
alter @i.xlna.xcore.iinject_m3[acmag] = 0
.endc
.end
