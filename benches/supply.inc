* supplies ramp from 10 ns; vdd is valid at its 1.62 v crossing, where en rises with a 1 ns edge
.param tv={10n + ramp*min(1, 1.62/vdd)}
vsup sup 0 pwl(0 0 10n 0 {10n+ramp} {vdd})
vsup1 sup1 0 pwl(0 0 10n 0 {10n+ramp} {vdd})
vsup2 sup2 0 pwl(0 0 10n 0 {10n+ramp} {vdd})
* en_tied makes en follow the supply ramp with no edge of its own
.param en_start={en_tied > 0.5 ? 10n : tv} en_end={en_tied > 0.5 ? 10n + ramp : tv + 1n}
ven en_src 0 pwl(0 0 {en_start} 0 {en_end} {vdd})
ren en_src l_en 50

* en_phase puts a rising clock edge that long before en (after it if negative); above 1 us the clock runs from 50 ns
.param clk_delay={en_phase > 1u ? 50n : tv - en_phase - 100n*floor((tv - en_phase)/100n)}
vclk clk_src 0 pulse(0 {vdd} {clk_delay} 1n 1n 49n 100n)
rclk clk_src l_clk 50
vgain1 gain1_src 0 0
rgain1 gain1_src l_gain1 1k
vgain0 gain0_src 0 0
rgain0 gain0_src l_gain0 1k
