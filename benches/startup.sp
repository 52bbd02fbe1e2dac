lna reference start-up after a supply ramp
.param vdd=1.8 iref_ua=20 ramp=1u
.include ../spice/lna.spice
.include board.inc
.include controls.inc

xlna rf_in rf_out vdd vdd1 vdd2 0 iref l_en l_code4 l_code3 l_code2 l_code1 l_code0 l_half
+ l_pre_en l_latch_clk l_steer_c l_steer_b l_steer_a l_cmp l_rst_n lna
rport port_in 0 50
rload rf_out 0 50

* supplies ramp from 10 ns
.param tv={10n + ramp*min(1, 1.62/vdd)}
vsup sup 0 pwl(0 0 10n 0 {10n+ramp} {vdd})
vsup1 sup1 0 pwl(0 0 10n 0 {10n+ramp} {vdd})
vsup2 sup2 0 pwl(0 0 10n 0 {10n+ramp} {vdd})

* 1 ns is fine enough for the 1 % settling on the fastest ramp
.tran {max(ramp/2000, 1n)} {tv + 3u}
* current that the reference hands to the dac unit diode
.save @m.xlna.xref.xout_cascode.msky130_fd_pr__nfet_01v8[id] v(vdd)
.csparam tv={tv}

.control
run
let t_valid = tv
print t_valid
wrdata ref.txt @m.xlna.xref.xout_cascode.msky130_fd_pr__nfet_01v8[id]
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
