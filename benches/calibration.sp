lna calibration with the logic in the loop, bias currents 2 us after a valid supply
.param vdd=1.8 iref_ua=20 ramp=1u en_tied=0 en_phase=1
.include ../spice/lna.spice
.include board.inc
.include supply.inc
.include logic_cosim.inc

xlna rf_in rf_out vdd vdd1 vdd2 0 iref l_en l_code4 l_code3 l_code2 l_code1 l_code0 l_half
+ l_pre_en l_latch_clk l_steer_c l_steer_b l_steer_a l_cmp l_rst_n lna
rport port_in 0 50
rload rf_out 0 50

.param tm={tv + 2u}
* the 1 nh bonds ring against the on-chip decoupling after each ramp corner and logic edge, and the
* trapezoidal rule keeps that ringing, so the step control followed it: gear damps it, and away from the
* edges the step may grow to 10 ns, a tenth of the clock period, instead of the 1 ns of the print step.
* klu factors the matrix faster. trtol stays at the 1 that the xspice bridges set: 7 changed codes.
.options method=gear klu
.tran 1n {tm + 20n} 0 10n
.save v(l_code4) v(l_code3) v(l_code2) v(l_code1) v(l_code0) v(l_done) v(l_rst_n)
* bias devices carry the mirror outputs
.save @m.xlna.xs1.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xlna.xcore.xmb3.msky130_fd_pr__nfet_01v8[id] @m.xlna.xs1.xm1.msky130_fd_pr__nfet_01v8[id] @m.xlna.xcore.xm3.msky130_fd_pr__nfet_01v8[id]
.csparam tv={tv} tmeas={tm} iref_bench={iref_ua*1u} vlevel={vdd}
.control
run
let t_valid = tv
let t_measure = tmeas
let i_ref = iref_bench
let vdd_level = vlevel
let threshold = vlevel/2
meas tran t_release when v(l_rst_n)=$&threshold rise=1
let release_us = (t_release - tv)*1e6
print t_valid t_measure i_ref vdd_level release_us
wrdata code.txt v(l_code4) v(l_code3) v(l_code2) v(l_code1) v(l_code0) v(l_done)
wrdata branches.txt @m.xlna.xs1.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xlna.xcore.xmb3.msky130_fd_pr__nfet_01v8[id] @m.xlna.xs1.xm1.msky130_fd_pr__nfet_01v8[id] @m.xlna.xcore.xm3.msky130_fd_pr__nfet_01v8[id]
.endc
.end
