lna loop gains of the bias and reference, each loop cut at a gate by the loops bench script
.param vdd=1.8 iref_ua=20 vinj_mb1=1 iinj_mb1=0 vinj_ctat=0 iinj_ctat=0 vinj_mb3=0 iinj_mb3=0 vinj_vcas=0 iinj_vcas=0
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
ac dec 20 10 1e10
wrdata voltage_mb1.txt v(xlna.ib1) v(xlna.xs1.loop_mb1) i(v.xlna.xs1.vloop_mb1)
alterparam vinj_mb1=0
alterparam iinj_mb1=1
reset
ac dec 20 10 1e10
wrdata current_mb1.txt v(xlna.ib1) v(xlna.xs1.loop_mb1) i(v.xlna.xs1.vloop_mb1)

alterparam iinj_mb1=0
alterparam vinj_ctat=1
reset
ac dec 20 10 1e10
wrdata voltage_ctat.txt v(xlna.xref.ctat_gate) v(xlna.xref.loop_ctat) i(v.xlna.xref.vloop_ctat)
alterparam vinj_ctat=0
alterparam iinj_ctat=1
reset
ac dec 20 10 1e10
wrdata current_ctat.txt v(xlna.xref.ctat_gate) v(xlna.xref.loop_ctat) i(v.xlna.xref.vloop_ctat)

alterparam iinj_ctat=0
alterparam vinj_mb3=1
reset
ac dec 20 1e3 1e10
wrdata voltage_mb3.txt v(xlna.xcore.bias3) v(xlna.xcore.loop_mb3) i(v.xlna.xcore.vloop_mb3)
alterparam vinj_mb3=0
alterparam iinj_mb3=1
reset
ac dec 20 1e3 1e10
wrdata current_mb3.txt v(xlna.xcore.bias3) v(xlna.xcore.loop_mb3) i(v.xlna.xcore.vloop_mb3)

alterparam iinj_mb3=0
alterparam vinj_vcas=1
reset
ac dec 20 1e3 1e10
wrdata voltage_vcas.txt v(xlna.xcore.vcas) v(xlna.xcore.loop_vcas) i(v.xlna.xcore.vloop_vcas)
alterparam vinj_vcas=0
alterparam iinj_vcas=1
reset
ac dec 20 1e3 1e10
wrdata current_vcas.txt v(xlna.xcore.vcas) v(xlna.xcore.loop_vcas) i(v.xlna.xcore.vloop_vcas)
.endc
.end
