lna bias trimmed at a low supply and held while the supply rises to 1.98 v
.param vdd=1.8 iref_ua=20 trim_vdd=1.49 top_vdd=1.98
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
.csparam trim_level={trim_vdd} top_level={top_vdd} iref_bench={iref_ua*1u}

* the supplies and the logic levels follow vdd, so the trim runs at trim_vdd whatever the corner's supply.
* vectors made before the first operating point live in the constant plot and outlast each reset.
.control
let trim_vdd = trim_level
let top_vdd = top_level
let mb1 = 0
let mb3 = 0
let m1 = 0
let m3 = 0
let ref = 0
let idac = 0
let rep = 0
alterparam vdd=$&trim_vdd
.endc

.include trim.inc

* branches, then the chain that feeds them: reference output, dac output, replica drop
.control
op
let mb1 = @m.xlna.xs1.xmb1.msky130_fd_pr__nfet_01v8[id]
let mb3 = @m.xlna.xcore.xmb3.msky130_fd_pr__nfet_01v8[id]
let m1 = @m.xlna.xs1.xm1.msky130_fd_pr__nfet_01v8[id]
let m3 = @m.xlna.xcore.xm3.msky130_fd_pr__nfet_01v8[id]
let ref = @m.xlna.xref.xout_cascode.msky130_fd_pr__nfet_01v8[id]
let idac = -(@m.xlna.xdac.xbase_cascode.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit4_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit3_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit2_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit1_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit0_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xhalf_to_out.msky130_fd_pr__pfet_01v8_lvt[id])
let rep = v(xlna.rep)

* code held, supplies at the top of the range
alterparam vdd=$&top_vdd
reset
op
let shift_mb1_pct = 100*(@m.xlna.xs1.xmb1.msky130_fd_pr__nfet_01v8[id]/mb1 - 1)
let shift_mb3_pct = 100*(@m.xlna.xcore.xmb3.msky130_fd_pr__nfet_01v8[id]/mb3 - 1)
let shift_m1_pct = 100*(@m.xlna.xs1.xm1.msky130_fd_pr__nfet_01v8[id]/m1 - 1)
let shift_m3_pct = 100*(@m.xlna.xcore.xm3.msky130_fd_pr__nfet_01v8[id]/m3 - 1)
let shift_ref_pct = 100*(@m.xlna.xref.xout_cascode.msky130_fd_pr__nfet_01v8[id]/ref - 1)
let shift_idac_pct = 100*(-(@m.xlna.xdac.xbase_cascode.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit4_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit3_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit2_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit1_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit0_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xhalf_to_out.msky130_fd_pr__pfet_01v8_lvt[id])/idac - 1)
let shift_rep_pct = 100*(v(xlna.rep)/rep - 1)

let error_mb1_pct = 100*(mb1/(35*iref_bench) - 1)
let error_mb3_pct = 100*(mb3/(50*iref_bench) - 1)
let error_m1_pct = 100*(m1/(175*iref_bench) - 1)
let error_m3_pct = 100*(m3/(125*iref_bench) - 1)
let bias_shift_pct = abs(shift_mb1_pct)
if abs(shift_mb3_pct) > bias_shift_pct
  let bias_shift_pct = abs(shift_mb3_pct)
end
if abs(shift_m1_pct) > bias_shift_pct
  let bias_shift_pct = abs(shift_m1_pct)
end
if abs(shift_m3_pct) > bias_shift_pct
  let bias_shift_pct = abs(shift_m3_pct)
end

print trim_vdd
print mb1
print mb3
print m1
print m3
print error_mb1_pct
print error_mb3_pct
print error_m1_pct
print error_m3_pct
print top_vdd
print shift_mb1_pct
print shift_mb3_pct
print shift_m1_pct
print shift_m3_pct
print shift_ref_pct
print shift_idac_pct
print shift_rep_pct
print bias_shift_pct
.endc
.end
