lna gain through a change of the gain pins while a -40 dbm tone at 2.44 ghz is amplified, code held
.param vdd=1.8 iref_ua=20 ftone=2.44g emf=6.3246m first=0.25u second=0.55u
.include ../spice/lna.spice
.include board.inc
.include controls.inc

xlna rf_in rf_out vdd vdd1 vdd2 0 iref l_en l_code4 l_code3 l_code2 l_code1 l_code0 l_half
+ l_pre_en l_latch_clk l_steer_c l_steer_b l_steer_a l_cmp l_rst_n lna
vsup sup 0 {vdd}
vsup1 sup1 0 {vdd}
vsup2 sup2 0 {vdd}

* -40 dbm available from the 50 ohm source, so the incident wave is half the emf
vrf port_emf 0 dc 0 sin(0 {emf} {ftone} 0 0)
rsrc port_emf port_in 50
rload rf_out 0 50

.options klu
.tran 0.02n {second + 0.3u}
.save v(xlna.rep) v(iref) v(rf_out)
.csparam f_tone={ftone} v_incident={emf/2} change_first={first} change_second={second}

* vectors made before the first operating point live in the constant plot and outlast each reset
.control
let t1 = change_first
let t2 = change_second
let e1 = t1 + 0.1e-9
let e2 = t2 + 0.1e-9
.endc

.include trim.inc

* gain 00, then 10 (segment a alone), then 00 again, on the steering pins with 0.1 ns edges
.control
let level = @vsa[dc]
alter @vsb[pwl] = [ 0 $&level $&t1 $&level $&e1 0 $&t2 0 $&e2 $&level ]
alter @vsc[pwl] = [ 0 $&level $&t1 $&level $&e1 0 $&t2 0 $&e2 $&level ]
run
let tone = f_tone
let incident = v_incident
let change_1 = t1
let change_2 = t2
print tone incident change_1 change_2
wrdata out.txt v(rf_out)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
