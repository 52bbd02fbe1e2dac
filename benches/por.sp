lna power-on reset thresholds, and the reset held on supplies that stop below the working range
.param vdd=1.8
.include ../spice/lna_ref.spice
.include ../spice/lna_por.spice

* up through the window at 25 mV/us, slow against the comparator, then back down
* a dc sweep would lose the hysteresis state whenever gmin stepping starts afresh
.param low=1.38 top={max(vdd, 1.68)} hold=0
.param v_start={hold > 0 ? hold : low} v_top={hold > 0 ? hold : top} v_end={hold > 0 ? hold : low}
.param t_top={1u + (top - low)/25e3} t_end={2*t_top}
vsup vdd 0 pwl(0 0 1u {v_start} {t_top} {v_top} {t_top + 1u} {v_top} {t_end} {v_end})
* meter for the reset's own supply current
vmeter vdd vdd_por 0
xref vbp vbpc vdd 0 lna_ref
xpor rst_n vbp vdd_por 0 lna_por
.save v(rst_n) v(vdd) i(vmeter)
.csparam t_plateau={t_top + 1u} t_stop={t_end}

.control
tran 20n $&t_stop
let margin = v(rst_n) - v(vdd)/2
* from about 1 V on, so a release at any level that logic can read is caught
meas tran rise_v find v(vdd) when margin=0 rise=1 td=0.7u
meas tran fall_v find v(vdd) when margin=0 fall=1 td=$&t_plateau
let hysteresis_v = rise_v - fall_v
let t_settled = t_plateau - 0.5e-6
meas tran supply_a avg i(vmeter) from=$&t_settled to=$&t_plateau
let supply_ua = supply_a*1e6
print hysteresis_v supply_ua

* supplies that stop at 1.0 V and at 1.3 V after a 1 us ramp
* held while rst_n stays under a quarter of the supply
alterparam hold=1.0
reset
tran 20n 11u
meas tran high_1v0 max v(rst_n) from=0 to=11u
let held_1v0 = high_1v0 lt 0.25
print held_1v0
alterparam hold=1.3
reset
tran 20n 11u
meas tran high_1v3 max v(rst_n) from=0 to=11u
let held_1v3 = high_1v3 lt 0.325
print held_1v3
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
