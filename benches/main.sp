lna whole circuit: supply ramp, calibration by the logic, then a -40 dbm tone at 2.44 ghz
.param vdd=1.8 iref_ua=20 ramp=1u en_tied=0 en_phase=1
.include ../spice/lna.spice
.include board.inc
.include supply.inc
.include logic_cosim.inc

xlna rf_in rf_out vdd vdd1 vdd2 0 iref l_en l_code4 l_code3 l_code2 l_code1 l_code0 l_half
+ l_pre_en l_latch_clk l_steer_c l_steer_b l_steer_a l_cmp l_rst_n lna

* -40 dbm available from the 50 ohm source, so the incident wave is half the emf
.param ftone=2.44g emf=6.3246m ttone={tv + 2u} tstop={tv + 2u + 40n}
vrf port_emf 0 dc 0 sin(0 {emf} {ftone} {ttone} 0)
rsrc port_emf port_in 50
rload rf_out 0 50

* without a maximum step ngspice holds every step to the 0.2 ns print step, through the 3 us of ramp
* and search too; the tone still gets its steps from the truncation error. gear would damp the tone.
.options klu
.tran 0.2n {tstop} 0 10n
.save v(rf_out) v(l_done) v(sup) v(sup1) v(sup2) i(vsup) i(vsup1) i(vsup2)

.csparam tv={tv} ttone={ttone} ftone={ftone} vinc={emf/2} vlevel={vdd}
.control
run
let t_valid = tv
let t_tone = ttone
let f_tone = ftone
let v_incident = vinc
let vdd_level = vlevel
print t_valid t_tone f_tone v_incident vdd_level
wrdata out.txt v(rf_out)
wrdata done.txt v(l_done)
wrdata supply.txt v(sup) i(vsup) v(sup1) i(vsup1) v(sup2) i(vsup2)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
