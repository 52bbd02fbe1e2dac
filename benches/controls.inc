* logic levels held through the kit buffers, for benches without the logic
.param c4=0 c3=0 c2=0 c1=0 c0=0 hf=0 sa=1 sb=1 sc=1 en=1 pre=0 lclk=0
vc4 d_code4 0 {c4*vdd}
vc3 d_code3 0 {c3*vdd}
vc2 d_code2 0 {c2*vdd}
vc1 d_code1 0 {c1*vdd}
vc0 d_code0 0 {c0*vdd}
vhf d_half 0 {hf*vdd}
vsa d_steer_a 0 {sa*vdd}
vsb d_steer_b 0 {sb*vdd}
vsc d_steer_c 0 {sc*vdd}
ven d_en 0 {en*vdd}
vpre d_pre_en 0 {pre*vdd}
vlclk d_latch_clk 0 {lclk*vdd}
rc4 d_code4 l_code4 1k
rc3 d_code3 l_code3 1k
rc2 d_code2 l_code2 1k
rc1 d_code1 l_code1 1k
rc0 d_code0 l_code0 1k
rhf d_half l_half 1k
rsa d_steer_a l_steer_a 1k
rsb d_steer_b l_steer_b 1k
rsc d_steer_c l_steer_c 1k
ren d_en l_en 1k
rpre d_pre_en l_pre_en 1k
rlclk d_latch_clk l_latch_clk 1k
rcmp l_cmp 0 100k
