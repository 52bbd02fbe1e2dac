lna high-gain noise figure, after a trim search
.param vdd=1.8 iref_ua=20
.include ../spice/lna.spice
.include board.inc
.include controls.inc

xlna rf_in rf_out vdd vdd1 vdd2 0 iref l_en l_code4 l_code3 l_code2 l_code1 l_code0 l_half
+ l_pre_en l_latch_clk l_steer_c l_steer_b l_steer_a l_cmp l_rst_n lna
vsup sup 0 {vdd}
vsup1 sup1 0 {vdd}
vsup2 sup2 0 {vdd}

* the port resistors are noiseless, so the input-referred noise is the lna's own
vsrc port_emf 0 dc 0 ac 1
rsrc port_emf port_in 50 noisy=0
rload rf_out 0 50 noisy=0

.include trim.inc

.control
noise v(rf_out) vsrc lin 9 2.40e9 2.48e9
setplot previous
wrdata noise.txt inoise_spectrum
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
