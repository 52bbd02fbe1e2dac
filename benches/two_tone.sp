lna low-gain two-tone intermodulation, whole circuit after a trim search
.param vdd=1.8 iref_ua=20
.include ../spice/lna.spice
.include board.inc
.include controls.inc

xlna rf_in rf_out vdd vdd1 vdd2 0 iref l_en l_code4 l_code3 l_code2 l_code1 l_code0 l_half
+ l_pre_en l_latch_clk l_steer_c l_steer_b l_steer_a l_cmp l_rst_n lna
vsup sup 0 {vdd}
vsup1 sup1 0 {vdd}
vsup2 sup2 0 {vdd}

* two tones in series behind the 50 ohm port, p_dbm each as incident power
.param f_first=2.43g f_second=2.45g p_dbm=-30 second_on=1
.param emf={2*sqrt(0.1*pwr(10, p_dbm/10))}
vfirst port_emf tone_mid dc 0 sin(0 {emf} {f_first})
vsecond tone_mid 0 dc 0 sin(0 {emf*second_on} {f_second})
rsrc port_emf port_in 50
rload rf_out 0 50

.include trim.inc

* 10 mhz divides both tones and both products, so 100 ns is their common period.
* windows opened 10 to 50 ns in give products within 0.1 db, and a 2.5 ps step
* moves the intercept by 0.05 db, so 50 ns of settling and 5 ps steps are kept
.param period=100n t_settle=50n t_stop={t_settle + period} t_step=5p
.csparam f_first={f_first} f_second={f_second} t_settle={t_settle} t_stop={t_stop} t_step={t_step}
.control
let tone_first = f_first
let tone_second = f_second
let t_window = t_settle
let t_end = t_stop
print tone_first tone_second t_window t_end

* low gain, segment a alone
alterparam sc=0
alterparam sb=0
save v(rf_out)

foreach level -35 -30 -25
  alterparam p_dbm=$level
  reset
  tran $&t_step $&t_stop 0 $&t_step
  echo two_tone_dbm = $level
  wrdata two_tone_{$level}.txt v(rf_out)
end

* numerical floor
* the second tone is off at the top level, so nothing is due at its frequency or at the products
alterparam p_dbm=-25
alterparam second_on=0
reset
tran $&t_step $&t_stop 0 $&t_step
echo single_tone_dbm = -25
wrdata single_tone.txt v(rf_out)
.endc
.end
