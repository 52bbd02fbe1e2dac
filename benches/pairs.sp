lna bias pairs and calibration terms at the trimmed code, one mismatch sample a run
.param vdd=1.8 iref_ua=20
.param m1_ratio=5 m3_ratio=2.5 ib1_units=35 bias3_units=50 rep_units=8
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
.csparam m1_ratio={m1_ratio} m3_ratio={m3_ratio} ib1_units={ib1_units} bias3_units={bias3_units} rep_units={rep_units}

.control
* operating point at the trimmed code with the preamp on
alterparam pre=1
reset
op
let id_m1 = @m.xlna.xs1.xm1.msky130_fd_pr__nfet_01v8[id]
let id_mb1 = @m.xlna.xs1.xmb1.msky130_fd_pr__nfet_01v8[id]
let id_m3 = @m.xlna.xcore.xm3.msky130_fd_pr__nfet_01v8[id]
let id_mb3 = @m.xlna.xcore.xmb3.msky130_fd_pr__nfet_01v8[id]
let id_rep = abs(@m.xlna.xcore.xmprepc.msky130_fd_pr__pfet_01v8_lvt[id])
let gmid_m1 = @m.xlna.xs1.xm1.msky130_fd_pr__nfet_01v8[gm] / id_m1
let gmid_mb1 = @m.xlna.xs1.xmb1.msky130_fd_pr__nfet_01v8[gm] / id_mb1
let gmid_m3 = @m.xlna.xcore.xm3.msky130_fd_pr__nfet_01v8[gm] / id_m3
let gmid_mb3 = @m.xlna.xcore.xmb3.msky130_fd_pr__nfet_01v8[gm] / id_mb3
let drain1_v = v(xlna.xs1.drain1)
let vds_m1 = v(xlna.xs1.drain1) - v(xlna.xs1.source1)
let vds_m3 = v(xlna.xcore.drain3) - v(xlna.xcore.source3)
let drain1_track_mv = 1000 * (v(xlna.xs1.drain1) - v(xlna.xs1.mirror1))
let drain3_track_mv = 1000 * (v(xlna.xcore.drain3) - v(xlna.xcore.mirror3))
let ib1_headroom_v = v(vdd) - v(xlna.ib1)
let cascode3_headroom_v = v(vdd) - v(xlna.xcore.cascode3)

* each pair and each mirror output against the replica, in percent
let pair_m1_pct = 100 * (id_m1 / (m1_ratio * id_mb1) - 1)
let pair_m3_pct = 100 * (id_m3 / (m3_ratio * id_mb3) - 1)
let mirror_ib1_pct = 100 * (id_mb1 * rep_units / (ib1_units * id_rep) - 1)
let mirror_bias3_pct = 100 * (id_mb3 * rep_units / (bias3_units * id_rep) - 1)

* sense pair, as its effect on the trimmed current; the bench source has 10 meg across it
let r_rep = v(xlna.rep) / id_rep
let r_ref = v(iref) / (20e-6 - v(iref) / 10e6)
let sense_pct = 100 * (r_ref / (rep_units * r_rep) - 1)

* preamp offset from a second point with the 20 uA reference 1 % higher; the latch is left out
let vin0 = v(xlna.rep) - v(iref)
let out0 = v(xlna.pre_p) - v(xlna.pre_n)
let vref0 = v(iref)
print gmid_m1 gmid_mb1 gmid_m3 gmid_mb3 drain1_v vds_m1 vds_m3 drain1_track_mv drain3_track_mv ib1_headroom_v cascode3_headroom_v
print pair_m1_pct pair_m3_pct mirror_ib1_pct mirror_bias3_pct sense_pct

* vectors stay in their own plot, so the values that the second point needs go through variables
set vin0 = "$&vin0"
set out0 = "$&out0"
set vref0 = "$&vref0"
set partial = "$&mirror_ib1_pct + $&sense_pct"
alterparam iref_ua=20.2
reset
op
let vin1 = v(xlna.rep) - v(iref)
let out1 = v(xlna.pre_p) - v(xlna.pre_n)
let preamp_gain = (out1 - $out0) / (vin1 - $vin0)
let preamp_offset_mv = 1000 * ($vin0 - $out0 / preamp_gain)
let preamp_pct = 100 * ($vin0 - $out0 / preamp_gain) / $vref0
let common_pct = $partial + preamp_pct
print preamp_gain preamp_offset_mv preamp_pct common_pct
.endc
.end
