* board shared by every rf bench
* 50 ohm ports sit in the bench at port_in and rf_out; supplies come from sup, sup1, sup2

* the rf_in pad with its protection, and lg that matches it; lg keeps q 30 at 2.44 ghz.
* lg was 11 nh until lna_stage1 was drawn, whose dc block adds 32 ff at rf_in and moved the input near 2.3 ghz
.param pad_ff=150 lg_nh=10.4
lg port_in lg_r {lg_nh*1e-9}
rlg lg_r rf_in {5.62*lg_nh/11}
cpad_in rf_in 0 {pad_ff*1e-15}
cpad_out rf_out 0 150f

rsup sup sup_b 0.1
lbond sup_b vdd 1n
rsup1 sup1 sup1_b 0.1
lbond1 sup1_b vdd1 1n
rsup2 sup2 sup2_b 0.1
lbond2 sup2_b vdd2 1n

* bench reference current, high-impedance source
iref 0 iref {iref_ua*1u}
rref_src iref 0 10meg
