* lna top level
.include lna_stage1.spice
.include lna_core.spice
.include lna_ref.spice
.include lna_dac.spice
.include lna_preamp.spice
.include lna_latch.spice
.include lna_por.spice

.subckt lna rf_in rf_out vdd vdd1 vdd2 vss iref l_en l_code4 l_code3 l_code2 l_code1 l_code0 l_half
+ l_pre_en l_latch_clk l_steer_c l_steer_b l_steer_a l_cmp l_rst_n

* signal path
xs1 rf_in src tank g3 ib1 vbp en vdd vdd1 vss lna_stage1
xcore g3 out dump idac ib1 rep steer_a steer_b steer_c en vdd vss lna_core

* bias and calibration
xref vbp vbpc vdd vss lna_ref
xdac idac code4 code3 code2 code1 code0 half en vbp vbpc vdd vss lna_dac
xpre rep iref pre_p pre_n pre_en vdd vss lna_preamp
xlatch pre_p pre_n latch_clk cmp vdd vss lna_latch
xpor rst_n vbp vdd vss lna_por

* coils, q 10 at 2.44 ghz
ls src ls_r 0.75n $ with the extra cgs sets the 50 ohm real part
rls ls_r vss 1.15
l1 tank l1_r 3n $ resonates with the tank mim and stage-1 parasitics
rl1 l1_r vdd1 4.6
l2 out l2_r 8n
rl2 l2_r vdd2 12.27

* output tank and tap
xctank2 out vdd2 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8 $ centres high gain on 2.44 ghz at tt with the extracted core
xctap1 out tap sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ tap ratio brings the tank to 50 ohm, loaded q near 5
xctap2 tap vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
* out of band the tap network is lossless, so mu would sit at 1/|s22|; these two damp it for 0.8 db of s21
xrseries tap rf_out sky130_fd_pr__res_generic_po w=12 l=1 $ about 4 ohm
xrbleed rf_out vss vss sky130_fd_pr__res_high_po w=2 l=3.5 $ about 770 ohm

* dump node filter
xrdump vdd dump vss sky130_fd_pr__res_high_po w=20 l=5 $ about 100 ohm, 0.19 v drop at low gain
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf

* decoupling
xcdvdd vdd vss sky130_fd_pr__cap_mim_m3_1 w=150 l=150 $ 45 pf
xcdvdd1 vdd1 vss sky130_fd_pr__cap_mim_m3_1 w=120 l=120 $ 29 pf
xcdvdd2 vdd2 vss sky130_fd_pr__cap_mim_m3_1 w=120 l=120

* logic buffers
xb_en l_en vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xb_code4 l_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xb_code3 l_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xb_code2 l_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xb_code1 l_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xb_code0 l_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xb_half l_half vss vss vdd vdd half sky130_fd_sc_hd__buf_2
xb_pre l_pre_en vss vss vdd vdd pre_en sky130_fd_sc_hd__buf_2
xb_clk l_latch_clk vss vss vdd vdd latch_clk sky130_fd_sc_hd__buf_2
xb_sa l_steer_a vss vss vdd vdd steer_a sky130_fd_sc_hd__buf_2
xb_sb l_steer_b vss vss vdd vdd steer_b sky130_fd_sc_hd__buf_2
xb_sc l_steer_c vss vss vdd vdd steer_c sky130_fd_sc_hd__buf_2
xb_cmp cmp vss vss vdd vdd l_cmp sky130_fd_sc_hd__buf_2
xb_rst rst_n vss vss vdd vdd l_rst_n sky130_fd_sc_hd__buf_2
.ends
