* board shared by every rf bench
* 50 ohm ports sit in the bench at port_in and rf_out; supplies come from sup, sup1, sup2

lg port_in lg_r 10.4n $ 11 nh until lna_stage1 was drawn, whose dc block adds 32 fF at rf_in and moved the input near 2.3 ghz
rlg lg_r rf_in 5.31 $ q 30 at 2.44 ghz
cpad_in rf_in 0 150f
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
