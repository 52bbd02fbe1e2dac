.subckt lna_preamp rep iref outp outn en vdd vss
* sense resistors, interdigitated with dummies
xsense_dummy0 vss vss vss sky130_fd_pr__res_high_po w=2 l=45 $ each branch is two w 2 l 45 halves, about 15 kohm
xsense_rep0 rep rep_mid0 vss sky130_fd_pr__res_high_po w=2 l=45 $ eight branches for the eight-unit replica
xsense_rep1 rep_mid0 vss vss sky130_fd_pr__res_high_po w=2 l=45
xsense_rep2 rep rep_mid1 vss sky130_fd_pr__res_high_po w=2 l=45
xsense_rep3 rep_mid1 vss vss sky130_fd_pr__res_high_po w=2 l=45
xsense_rep4 rep rep_mid2 vss sky130_fd_pr__res_high_po w=2 l=45
xsense_rep5 rep_mid2 vss vss sky130_fd_pr__res_high_po w=2 l=45
xsense_rep6 rep rep_mid3 vss sky130_fd_pr__res_high_po w=2 l=45
xsense_rep7 rep_mid3 vss vss sky130_fd_pr__res_high_po w=2 l=45
xsense_ref0 iref ref_mid vss sky130_fd_pr__res_high_po w=2 l=45 $ 0.3 V at 20 uA
xsense_ref1 ref_mid vss vss sky130_fd_pr__res_high_po w=2 l=45
xsense_rep8 rep rep_mid4 vss sky130_fd_pr__res_high_po w=2 l=45
xsense_rep9 rep_mid4 vss vss sky130_fd_pr__res_high_po w=2 l=45
xsense_rep10 rep rep_mid5 vss sky130_fd_pr__res_high_po w=2 l=45
xsense_rep11 rep_mid5 vss vss sky130_fd_pr__res_high_po w=2 l=45
xsense_rep12 rep rep_mid6 vss sky130_fd_pr__res_high_po w=2 l=45
xsense_rep13 rep_mid6 vss vss sky130_fd_pr__res_high_po w=2 l=45
xsense_rep14 rep rep_mid7 vss sky130_fd_pr__res_high_po w=2 l=45
xsense_rep15 rep_mid7 vss vss sky130_fd_pr__res_high_po w=2 l=45
xsense_dummy1 vss vss vss sky130_fd_pr__res_high_po w=2 l=45

* bias
xbias_diode bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 8 uA at tt
xbias_res bias bias_low vss sky130_fd_pr__res_high_po w=0.5 l=177
xbias_enable bias_low en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_off bias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ en low parks the tails off

* first stage
xtail1 tail1 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 of the bias, 0.56 V of drain at ss, 1.62 V, -40 C
xin_rep0 first_n rep tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ 2 x 160 um2 a side, kept small so rep settles within the 150 ns trial, bulk at the source for headroom
xin_ref0 first_p iref tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xin_rep1 first_n rep tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xin_ref1 first_p iref tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xload1_n first_n vss vss sky130_fd_pr__res_high_po w=0.5 l=120 $ about 78 kohm, 0.32 V across
xload1_p first_p vss vss sky130_fd_pr__res_high_po w=0.5 l=120

* second stage
xtail2 tail2 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsecond_n outn first_p tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 $ 20 um2, small so the 78 kohm first-stage load settles in 150 ns; offset divided by the first-stage gain of 4
xsecond_p outp first_n tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xload2_n outn vss vss sky130_fd_pr__res_high_po w=0.5 l=120 $ output common mode 0.23 to 0.40 V
xload2_p outp vss vss sky130_fd_pr__res_high_po w=0.5 l=120
.ends
