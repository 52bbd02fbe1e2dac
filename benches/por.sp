lna power-on reset thresholds, supply ramped slowly up then down with en tied to vdd
.param vdd=1.8
.include ../spice/lna_ref.spice
.include ../spice/lna_por.spice

* about 0.1 V/us, slow against the comparator; a dc sweep would lose the hysteresis state whenever gmin stepping starts afresh
vsup vdd 0 pwl(0 0 20u {vdd} 22u {vdd} 42u 0)
xref vbp vbpc vdd 0 lna_ref
xpor rst_n vdd vbp vdd 0 lna_por
.save v(rst_n) v(vdd)
.tran 2n 42u

.control
run
let margin = v(rst_n) - v(vdd)/2
* from half the supply on, so a release at any level that logic can read is caught
meas tran rise_v find v(vdd) when margin=0 rise=1 td=10u
meas tran fall_v find v(vdd) when margin=0 fall=1 td=21u
let hysteresis_v = rise_v - fall_v
print hysteresis_v
.endc
.end
