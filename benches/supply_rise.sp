lna bias trimmed at a low supply, then read at 1.62 v and 1.98 v with the code held
.param vdd=1.8 iref_ua=20 trim_vdd=1.49 low_vdd=1.62 top_vdd=1.98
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
.csparam trim_level={trim_vdd} low_level={low_vdd} top_level={top_vdd} iref_bench={iref_ua*1u}

* the supplies and the logic levels follow vdd, so the trim runs at trim_vdd whatever the corner's supply.
* vectors made before the first operating point live in the constant plot and outlast each reset.
.control
let trim_vdd = trim_level
let low_vdd = low_level
let top_vdd = top_level
let mb1 = 0
let mb3 = 0
let m1 = 0
let m3 = 0
let ref = 0
let idac = 0
let rep = 0
let drop_cascode3 = 0
let drop_bias3 = 0
let drop_vcas_ref = 0
let drop_ib1 = 0
let drop_rep = 0
let early_mb1_low_pct = 0
let early_mb3_low_pct = 0
let early_m1_low_pct = 0
let early_m3_low_pct = 0
alterparam vdd=$&trim_vdd
.endc

.include trim.inc

* supply drop over each node that a pmos output of the mirror feeds, at the trim supply
.control
op
let drop_cascode3 = trim_vdd - v(xlna.xcore.cascode3)
let drop_bias3 = trim_vdd - v(xlna.xcore.bias3)
let drop_vcas_ref = trim_vdd - v(xlna.xcore.vcas_ref)
let drop_ib1 = trim_vdd - v(xlna.ib1)
let drop_rep = trim_vdd - v(xlna.rep)
print trim_vdd drop_cascode3 drop_bias3 drop_vcas_ref drop_ib1 drop_rep
.endc

* code held, branches and the chain that feeds them at the bottom of the valid supply.
* the supplies and logic levels step by alter, which needs no new parse of the netlist
.control
let step = low_vdd / trim_vdd
foreach source vsup vsup1 vsup2 vc4 vc3 vc2 vc1 vc0 vhf vsa vsb vsc ven vpre vlclk
  let level = @{$source}[dc] * step
  alter $source dc = $&level
end
op
let mb1 = @m.xlna.xs1.xmb1.msky130_fd_pr__nfet_01v8[id]
let mb3 = @m.xlna.xcore.xmb3.msky130_fd_pr__nfet_01v8[id]
let m1 = @m.xlna.xs1.xm1.msky130_fd_pr__nfet_01v8[id]
let m3 = @m.xlna.xcore.xm3.msky130_fd_pr__nfet_01v8[id]
let ref = @m.xlna.xref.xout_cascode.msky130_fd_pr__nfet_01v8[id]
let idac = -(@m.xlna.xdac.xbase_cascode.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit4_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit3_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit2_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit1_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit0_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xhalf_to_out.msky130_fd_pr__pfet_01v8_lvt[id])
let rep = v(xlna.rep)
let early_mb1_low_pct = 100*(mb1/(35*iref_bench) - 1)
let early_mb3_low_pct = 100*(mb3/(50*iref_bench) - 1)
let early_m1_low_pct = 100*(m1/(175*iref_bench) - 1)
let early_m3_low_pct = 100*(m3/(125*iref_bench) - 1)

* and at the top
let step = top_vdd / low_vdd
foreach source vsup vsup1 vsup2 vc4 vc3 vc2 vc1 vc0 vhf vsa vsb vsc ven vpre vlclk
  let level = @{$source}[dc] * step
  alter $source dc = $&level
end
op
let early_mb1_high_pct = 100*(@m.xlna.xs1.xmb1.msky130_fd_pr__nfet_01v8[id]/(35*iref_bench) - 1)
let early_mb3_high_pct = 100*(@m.xlna.xcore.xmb3.msky130_fd_pr__nfet_01v8[id]/(50*iref_bench) - 1)
let early_m1_high_pct = 100*(@m.xlna.xs1.xm1.msky130_fd_pr__nfet_01v8[id]/(175*iref_bench) - 1)
let early_m3_high_pct = 100*(@m.xlna.xcore.xm3.msky130_fd_pr__nfet_01v8[id]/(125*iref_bench) - 1)
let shift_mb1_pct = 100*(@m.xlna.xs1.xmb1.msky130_fd_pr__nfet_01v8[id]/mb1 - 1)
let shift_mb3_pct = 100*(@m.xlna.xcore.xmb3.msky130_fd_pr__nfet_01v8[id]/mb3 - 1)
let shift_m1_pct = 100*(@m.xlna.xs1.xm1.msky130_fd_pr__nfet_01v8[id]/m1 - 1)
let shift_m3_pct = 100*(@m.xlna.xcore.xm3.msky130_fd_pr__nfet_01v8[id]/m3 - 1)
let shift_ref_pct = 100*(@m.xlna.xref.xout_cascode.msky130_fd_pr__nfet_01v8[id]/ref - 1)
let shift_idac_pct = 100*(-(@m.xlna.xdac.xbase_cascode.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit4_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit3_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit2_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit1_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xbit0_to_out.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xlna.xdac.xhalf_to_out.msky130_fd_pr__pfet_01v8_lvt[id])/idac - 1)
let shift_rep_pct = 100*(v(xlna.rep)/rep - 1)

let supply_flat_pct = abs(shift_mb1_pct)
if abs(shift_mb3_pct) > supply_flat_pct
  let supply_flat_pct = abs(shift_mb3_pct)
end
if abs(shift_m1_pct) > supply_flat_pct
  let supply_flat_pct = abs(shift_m1_pct)
end
if abs(shift_m3_pct) > supply_flat_pct
  let supply_flat_pct = abs(shift_m3_pct)
end

print low_vdd
print early_mb1_low_pct early_mb3_low_pct early_m1_low_pct early_m3_low_pct
print top_vdd
print early_mb1_high_pct early_mb3_high_pct early_m1_high_pct early_m3_high_pct
print shift_mb1_pct shift_mb3_pct shift_m1_pct shift_m3_pct shift_ref_pct shift_idac_pct shift_rep_pct
print supply_flat_pct
.endc
.end
