lna trim search, then the replica drop at the trial of bit 4 against the reference drop
.param vdd=1.8 iref_ua=20
.include ../spice/lna.spice
.include board.inc
.include controls.inc

xlna rf_in rf_out vdd vdd1 vdd2 0 iref l_en l_code4 l_code3 l_code2 l_code1 l_code0 l_half
+ l_pre_en l_latch_clk l_steer_c l_steer_b l_steer_a l_cmp l_rst_n lna
vsup sup 0 {vdd}
vsup1 sup1 0 {vdd}
vsup2 sup2 0 {vdd}
rport port_in 0 50
rload rf_out 0 50
.csparam iref_bench={iref_ua}

.include trim.inc

* trial of bit 4, the 23.5 base units and 16 more, as the search sets it
.control
alterparam c4=1
alterparam c3=0
alterparam c2=0
alterparam c1=0
alterparam c0=0
alterparam hf=0
reset
op
let trial_drop = v(xlna.rep)
let reference_drop = v(iref)
let iref_ua = iref_bench
print iref_ua trial_drop reference_drop
.endc
.end
