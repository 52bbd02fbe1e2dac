lna gain changes while amplifying: supply current, m3 current and vcas through each step, code held
.param vdd=1.8 iref_ua=20 dwell=1.5u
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

.options klu
.tran 0.1n {5*dwell} 0 5n
.save v(xlna.rep) v(iref) v(xlna.xcore.vcas) i(vsup) i(vsup1) i(vsup2)
.save @m.xlna.xcore.xm3.msky130_fd_pr__nfet_01v8[id]
.csparam dwell_time={dwell}

* vectors made before the first operating point live in the constant plot and outlast each reset
.control
let t1 = dwell_time
let t2 = 2*dwell_time
let t3 = 3*dwell_time
let t4 = 4*dwell_time
let e1 = t1 + 0.1e-9
let e2 = t2 + 0.1e-9
let e3 = t3 + 0.1e-9
let e4 = t4 + 0.1e-9
.endc

.include trim.inc

* gain 00, 10, 00, 01, 00 on the steering pins (a b c high, a alone, then a and b), 0.1 ns edges
.control
let level = @vsa[dc]
alter @vsb[pwl] = [ 0 $&level $&t1 $&level $&e1 0 $&t2 0 $&e2 $&level ]
alter @vsc[pwl] = [ 0 $&level $&t1 $&level $&e1 0 $&t2 0 $&e2 $&level $&t3 $&level $&e3 0 $&t4 0 $&e4 $&level ]
run
let change_1 = t1
let change_2 = t2
let change_3 = t3
let change_4 = t4
let supply_total = -(i(vsup) + i(vsup1) + i(vsup2))
print change_1 change_2 change_3 change_4
wrdata gain_change.txt supply_total @m.xlna.xcore.xm3.msky130_fd_pr__nfet_01v8[id] v(xlna.xcore.vcas)
.endc
.end
