* lna_ctrl co-simulated in Icarus

* analog to logic
actl_adc [l_clk l_en l_rst_n l_cmp l_gain1 l_gain0] [ctl_clk ctl_en ctl_rst_n ctl_cmp ctl_gain1 ctl_gain0] lna_ctrl_adc
.model lna_ctrl_adc adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* logic
actl [ctl_clk ctl_en ctl_rst_n ctl_cmp ctl_gain1 ctl_gain0]
+ [ctl_code4 ctl_code3 ctl_code2 ctl_code1 ctl_code0 ctl_half ctl_pre_en ctl_latch_clk
+ ctl_steer_c ctl_steer_b ctl_steer_a ctl_done] lna_ctrl_logic
.model lna_ctrl_logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/lna_ctrl.vvp"] delay=10p)

* logic to analog
actl_dac [ctl_code4 ctl_code3 ctl_code2 ctl_code1 ctl_code0 ctl_half ctl_pre_en ctl_latch_clk
+ ctl_steer_c ctl_steer_b ctl_steer_a ctl_done]
+ [l_code4 l_code3 l_code2 l_code1 l_code0 l_half l_pre_en l_latch_clk
+ l_steer_c l_steer_b l_steer_a l_done] lna_ctrl_dac
.model lna_ctrl_dac dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n)
