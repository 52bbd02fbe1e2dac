lna bias chain after en on a supply ramp, code held at mid-scale as while the logic waits
.param vdd=1.8 iref_ua=20 ramp=0.1u
.include ../spice/lna.spice
.include board.inc
.include controls.inc

xlna rf_in rf_out vdd vdd1 vdd2 0 iref l_en l_code4 l_code3 l_code2 l_code1 l_code0 l_half
+ l_pre_en l_latch_clk l_steer_c l_steer_b l_steer_a l_cmp l_rst_n lna
rport port_in 0 50
rload rf_out 0 50

* supplies ramp from 10 ns; en rises with a 1 ns edge where vdd reaches 1.62 v
.param tv={10n + ramp*min(1, 1.62/vdd)}
vsup sup 0 pwl(0 0 10n 0 {10n+ramp} {vdd})
vsup1 sup1 0 pwl(0 0 10n 0 {10n+ramp} {vdd})
vsup2 sup2 0 pwl(0 0 10n 0 {10n+ramp} {vdd})

.tran 1n {tv + 2u}
.save v(xlna.xcore.vcas) v(xlna.rep)
.csparam tv={tv} ramp_end={10n + ramp} level={vdd}

* the steering pins and bit 4 follow the supply, as the logic's outputs do
.control
let en_start = tv
let en_end = tv + 1e-9
alter @ven[pwl] = [ 0 0 $&en_start 0 $&en_end $&level ]
alter @vc4[pwl] = [ 0 0 10e-9 0 $&ramp_end $&level ]
alter @vsa[pwl] = [ 0 0 10e-9 0 $&ramp_end $&level ]
alter @vsb[pwl] = [ 0 0 10e-9 0 $&ramp_end $&level ]
alter @vsc[pwl] = [ 0 0 10e-9 0 $&ramp_end $&level ]
run
let t_en = tv
print t_en
wrdata chain.txt v(xlna.xcore.vcas) v(xlna.rep)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
