Design failures
===============

Each note gives a failure met while the circuit was designed, its cause and the fix that the design carries.

MB1 could not be a diode
   With the gate of the M2 cascode at vdd, a diode-connected MB1 only copies M1 while its gate sits above the drain voltage that the copy cascode gives it. At ss_cold the gate was near 1.0 V against a 0.75 V drain, and at ff_hot near 0.84 V against 1.18 V, so the copy flipped between saturation and a forward-biased drain. The bias of MB1 is now set by a small loop (sense PMOS on ib1, a 1:1 NMOS mirror, a pull-up and a Miller MIM), which holds ib1 0.5 to 0.7 V below vdd at every corner.

Stage-2 gain short of its budget
   The budget asked for 8 dB from the gate of M3 to rf_out. With M3 at gm/Id 6, a Q-10 coil and a 50 ohm tap, the first cut reached about 3.3 dB, so the high-gain S21 at tt is near 18 dB instead of 22 dB. The limit of 12 dB still holds with margin at tt, ss_cold and ff_hot in the block runs.

Stability factor pinned at one out of band
   With a lossless tap network the output reflection is nearly total away from the band, and mu fell to 1/|S22|, about 1.000. A 4 ohm series poly resistor in the tap and a 770 ohm bleed resistor at rf_out give the network loss out of band, for about 0.8 dB of S21.

Gate line of the PMOS mirror too slow
   With the PMOS diode at one unit, the 66-unit gate line of about 23 pF settled in 1.5 us. At four units (80 uA) it settled near 150 ns, which was still too slow for the SAR. At ff_hot, 150 ns after a 65 mV step of rep (code 16 to 8), the gate line left rep 5 mV short, and the SAR ended one code low (-4.8 % with no mismatch). The diode now runs at eight units (160 uA), and rep is within 0.5 mV of that step after 150 ns at ff_hot, tt, ff_cold and ss_cold.

M3 bias node floating with en low
   The bias node of M3 floated to vdd with en low. A switch now pulls it to vss.

First SAR decisions taken during the mirror overshoot
   In the first full run every ss sample ended at code 15 and the bias sat up to 14% low. After en rises, the mirror and the stage-1 bias loop overshoot by about 25% for 0.6 us, and bit 4 was decided at 0.5 us, so it was cleared against a current that was still too high. The logic now waits five clock cycles after the synchroniser instead of two, so the first decision falls near 0.85 us after en and done rises near 1.65 us, which still leaves 0.35 us for the final code to settle before the bias is measured at 2 us.

Preamp too slow for a trial of 150 ns
   At ff_hot the SAR settled one code low in most samples. The first stage of the preamp drives 78 kohm loads into a second pair of 80 um2, a pole near 80 ns, so 150 ns after a trial the preamp still carried about a quarter of the previous comparison, and a large bit-4 step decided bit 3 wrongly. The second pair is now 20 um2, which moves that pole near 20 ns. Its offset is divided by the first-stage gain of about 4.

Reference start-up locked at a second state
   An early reference had a stable state near 0.1 uA at ss, low resistance, 27 C and 1.62 V, which held in transient. The sinks of the cascode bias now mirror an uncascoded copy of the core current, and 180 operating points from forced bad initial guesses over corners, temperatures and supplies all reach the intended state.

Pure PTAT reference over the DAC range
   A pure PTAT unit current spanned 2.08 to 1 over process, resistor corners, temperature and supply before mismatch, above the 2.0 that leaves room for mismatch inside the DAC's 2.29 to 1. The reference now adds a CTAT term (the VGS of an LVT NMOS across a res_high_po resistor) to the PTAT core, about 35 to 65, and spans 1.55 to 1 without mismatch and 1.64 to 1 with it.

M1 against MB1 mismatch beyond the bias budget
   The plan allows 3.1 % at 3 sigma for M1 against MB1 and M3 against its bias device together. In the kit's models the 1:5 pair of M1 and MB1 alone shows about 4 % at 1 sigma. Runs of two tt samples with the mismatch of one device switched off at a time put about 83 % of the variance on MB1 (W 12 um, L 0.15 um, 3.6 mV threshold sigma), against about 1.6 mV for M1. The loop that biases MB1 and the cascode copy add a systematic +0.5 %. This is not fixed. More area for MB1 at the same length means a lower ratio than 1:5 and more current (1:2.5 is estimated to cut the sigma by a quarter for about 1.3 mW), which changes the mirror outputs of the plan.

Pull-up probe void on the extracted core
   The sparam bench read the gate-source voltage and threshold of a steering pull-up through its instance name. Extraction renumbers the devices of the drawn core, so every run with the extracted core stopped with an unknown device. The bench now reads the pull-up from its nodes, as the gate-source voltage and the drop from vcas to the bus that the pull-up holds (under 0.1 uV at every corner), and the threshold is no longer printed.

S21 after extraction
   Finding R15 of the design review estimated that extraction would cost about 1.8 dB of high-gain S21 at tt. With the schematic's tank MIM (7 x 7 um), the extracted core instead gave 17.83 to 18.08 dB in the band at tt (17.57 dB worst on the schematic with estimated wire loads), and 14.38 dB at ff_hot (13.94 dB). The peak moved down by about 10 MHz, to near 2.43 GHz. Extraction puts 43 fF on out, but 30 fF of it couples to drain3 across the common-gate devices, and out couples to g3 by less than 1 fF. The estimated loads of the schematic (15 fF on out, 10 fF on drain3) are replaced, not added to. A sweep of the tank MIM at tt (6.0, 6.5, 7.0 and 7.5 um) moved the centre by about 50 MHz per um, so the MIM is now 6.8 x 6.8 um, which centres high gain between 2.43 and 2.44 GHz at tt. The tap stays as it was, because S22 in high gain is -12 dB or better across the band at tt. The core redrawn for the bias study (see the next note) gives 18.04 to 18.20 dB in high gain at tt with the peak at 2.44 GHz, and 14.03 dB worst at ff_hot (sparam bench, extracted core), so the MIM stays at 6.8 um.

Extracted core slows every bench about threefold
   Magic extracts each gate finger as its own device. The first layout drew every mirror unit in two fingers of 10 um, every cascode in 10 um fingers and every common-gate unit in 5 um fingers, and closed each mirror row with dummy transistors, so the extracted core held 658 kit devices (78 of them shorted mirror dummies) and 390 coupling capacitors against about 100 devices in the schematic. One sparam run at tt took 33 CPU seconds instead of 12, and one calibration run at tt 61 s, over its limit of 40 s. The core is now drawn with one 20 um finger a mirror unit (two units share a source strip, so each drain strip ends a diffusion), cascode fingers of 40 to 50 um, common-gate fingers of 12.5 um and the bias cascode of MB3 in 10 um fingers. Dummy poly lines tied to the row's tap close the rows and fill the gaps between diffusions in place of dummy transistors, and n-tap columns between the cascode islands keep every p-diffusion within the 15 um of the latch-up rule. The schematic carries the same finger counts. With the bias study's mirror (106 units, against 70 before), the extracted core holds 299 transistors (2 of them shorted dummies), 13 resistors, 8 MIMs and 432 coupling capacitors. At tt, one sparam run now takes 20.7 CPU seconds and one calibration run 35.7 s (schematic 9.7 s and 21.0 s). Of each, 6.5 s is the extraction of the core, which a sign-off run does once for all its benches, so the simulation itself takes 13.2 s and 28.2 s. The startup run on the 0.1 us ramp takes 195 s of simulation against 134 s on the schematic (410 s with the first layout), and the run on the 100 us ramp 8 s against 5 s. Both runs of the extracted core start at 0.337 us at tt, as the schematic does. The startup transient then stepped at 50 ps (a 2000th of the ramp) for all of its 3.1 us, and it now steps at 1 ns on the fast ramp, so both startup runs at tt take 49 CPU seconds together, extraction included, and still give 0.338 us.

Calibration bench blind to stage 2 on the extracted core
   The calibration bench read the drain currents of M3 and MB3 by their instance names, which the extracted core does not keep, so its runs stopped with an unknown vector once lna_core was simulated from its layout. The bench now sums the drain currents of the extracted devices that share the gate, the model and the drain and source nets of each schematic device, and stops unless their widths add up to the schematic width within 1 %. With the drawn core, row bias_fast_ramp is met at every corner, worst 1.61 % at tt (calibration bench, extracted core, no mismatch).

Reference follower loop short of phase margin
   The first loops run put the phase margin of the CTAT follower loop in ``lna_ref`` at 43.1 degrees at tt, with the loop gain crossing one near 35 MHz, where the second pole at the follower's source already adds about 45 degrees. The compensation MIM on the follower gate was raised from 200 fF to 1 pF, which moves the crossing near 7 MHz. The loops bench now gives 72.8 to 79.8 degrees over the five corners, and the reference still starts within 0.40 us of t_valid on the 0.1 us ramp (startup bench, worst at ss_hot).

Power-on reset released above a valid supply
   The first sizing of the supply divider in ``lna_por`` put the release at 1.60 to 1.63 V, above the 1.62 V of a valid supply at the slow corners. The divider ratio was raised, and the release now falls between 1.50 and 1.53 V at every corner and resistor corner.

Power-on reset hysteresis lost in its switch
   The hysteresis first shorted a segment at the top of the divider with a PMOS whose well sat at vdd. Its source was 0.5 V below vdd, and the body effect left it at about 30 kohm, so the hysteresis was only 18 mV at ss_cold. An NMOS now shorts a segment at the bottom of the divider until the supply is good, with its gate at the full supply, and the hysteresis is 56 to 64 mV.

Power-on reset too slow near its trip point
   At ss_cold the supply settles only 80 mV above the trip point, which leaves the comparator about 8 mV of overdrive. With 2 uA in its tail, the release came 0.5 us after the supply was valid on the 0.1 us ramp. The tail now carries about 8 uA, and the release comes 65 ns after the supply is valid.

Early release without the comparator's hold capacitor
   With the 8 fF MIM on the comparator output removed to make it faster, the rising supply coupled that node high, and at ss_cold on the 1 us ramp the reset released at 1.47 V, below its trip point. The MIM stays.

Bias row, third attempt
   The first cut left 2 of the 50 samples of the bias row over 6 % (worst 6.85 % at ff_cold). The pairs bench (``make pairs``, operating points at the trimmed code, schematic) split the error at ff_cold, and runs with the mismatch of one device at a time switched off (the kit's ``mult`` instance parameter made very large, 10 samples) named the devices. M1 and MB1 sat at gm/Id 8.6 to 9.5 at ff_cold and 6.4 at tt, not at the planned 6. The M1 pair had a sigma of 3.7 %, of which MB1's threshold gave 4.1 % alone and M1's 1.4 %. The copy cascode, M2 and the gate loop each gave under 0.1 %, and the drain tracking (drain1 above mirror1 by 9 to 21 mV) did not matter. The M3 pair had 3.2 %, from MB3 and M3 about equally. The common error of 1.3 % came from the one-unit replica (1.1 %), then the preamp input pair (0.32 %), its second stage (0.28 %), the sense pair (0.16 %) and the first-stage loads (0.12 %).

   M1 alone gives 1.4 % at L 0.15 um and gm/Id 9, so no size of bias device meets the plan's 1 % a pair, and MB1 at 1:2.5 would only reach about 2.7 % for 0.7 mA more. The pairs are now degenerated at DC instead. Five res_high_po units under M1 (60 ohm, 0.21 V) and one under MB1, and five under M3 (45 ohm, 0.11 V) and two under MB3, divide each pair's threshold mismatch by 1 + gm R, and a 40 pF MIM across each set shorts it at 2.4 GHz. The units are w 8 um, because at w 4 um their own mismatch gave 0.6 % of each pair. MB3 runs at 1:2.5 with a 50-unit bias3 output. The replica has eight units, sensed by eight parallel copies of the reference resistor, and the PMOS diode has twelve units for the 106-unit gate line, the ratio of the second attempt. Two side effects were mended. The higher bias1 left ib1 only 0.43 V under vdd at ff_hot and the ib1 output 2.2 % low, so the sense PMOS of the gate loop is narrower (W 1.5 um) and its pull-up 40 kohm. With 60 ohm under M3 the bias3 output kept 0.42 V at ss and read 1.6 % low, so it stops at 45 ohm.

   Sigma of each term in percent after the change, pairs bench, 20 samples a corner. At ff_cold the first cut gave 3.67, 3.19, 1.25, 0.45 and 1.28.

   ========  ============  ========  ========  =========  =======  =======
   Corner    gm/Id of M1   M1 pair   M3 pair   ib1/rep    Preamp   Common
   ========  ============  ========  ========  =========  =======  =======
   tt        6.2 to 6.4    0.93      1.00      0.44       0.34     0.57
   ss_cold   6.5 to 6.8    0.92      1.02      0.57       0.33     0.68
   ss_hot    5.3 to 5.5    0.83      0.90      0.41       0.32     0.54
   ff_cold   8.5 to 8.8    1.14      1.05      0.48       0.38     0.62
   ff_hot    5.9 to 6.0    0.94      0.95      0.36       0.39     0.54
   ========  ============  ========  ========  =========  =======  =======

   Every one of the 50 samples of the calibration bench (10 a corner, schematic) is now within 6 %. The worst is 4.80 % at ss_cold sample 5, where M3 sits 2.0 % below MB3 and MB3 2.9 % below its target. The worst of each corner is 3.05 % (tt), 4.80 % (ss_cold), 4.57 % (ss_hot), 2.57 % (ff_cold) and 3.56 % (ff_hot). On the M3 branch at ss_cold the random part has a sigma of 1.23 % (3.7 % at 3 sigma), and half an LSB (1.2 %) and the mirror's systematic part (up to 0.9 % low) come on top, about 5.8 % if they all align. More margin needs more degeneration under M3, which the bias3 headroom at ss limits, or more area in the preamp pair and the replica. The added devices change the order of the mismatch draws, so the sample numbers of this run and of the first cut are not the same dies. The RF rows hold at tt and ff_hot (S21 17.71 and 14.04 dB, S11 -11.3 and -9.0 dB, mu 1.13 and 1.12, noise figure 2.97 and 4.00 dB), and the supply power at tt rose from 13.38 to 14.62 mW.

Power-on reset held by mismatch at the slow corners
   With mismatch, two of the 50 samples of the bias row (sample 4 at ss_cold and at ss_hot) never calibrated, because ``lna_por`` did not release at 1.62 V. The comparator's inputs move by only about 70 mV a volt of supply near the trip, so each millivolt of offset in the PMOS pair or its NMOS load moves the trip point by about 14 mV. Runs of the por bench at ss_cold with 24 mismatch seeds (outside CI) gave trip points from 1.476 to 1.598 V, a sigma near 40 mV, and two seeds with no release below 1.62 V. Larger comparator devices were tried (a pair of W 20 L 4 or W 40 L 2, loads of W 2 L 4 or W 4 L 4). Each of them moved the state of the comparator at low supply, so at ss_cold the reset released near 1.30 to 1.36 V in most seeds, below the headroom of the reference. The first design is kept and the bias row is listed as open. A comparator input with a larger slope against the supply, or a defined state of its output below its working range, is needed.

Power-on reset redesigned against mismatch
   On the present por bench at ss_cold (10 samples, schematic) the first design had a release sigma of 51 mV, and runs with the mismatch of every device but one group switched off (the kit's ``mult`` made 1e6) put it on the comparator. The NMOS mirror loads (W 1 L 2) gave 42 mV and the LVT PMOS pair (W 10 L 2) 37 mV, because the kit's threshold mismatch of pfet_01v8_lvt is 10.9 mV um against 3.4 mV um for nfet_01v8. The feeds and PTAT resistor gave 2.2 mV, the divider 1.1 mV, the PNPs 0.9 mV and the gain stage 0.9 mV. The first por bench gave a release of 1.476 to 1.598 V (sigma 45 mV) and a fall point of 1.076 to 1.504 V (sigma 149 mV) at ss_cold, because in some samples the comparator held its output until the supply fell near 1.08 V.

   The comparison now puts two PNPs against 48 at a 4:1 current ratio, so the PTAT drop is ut ln 96 instead of ut ln 8, and it is fed from a stiffer divider (25 kohm Thevenin resistance instead of 51 kohm). The comparator inputs then move by about 120 mV a volt of supply near the trip (DC sweep of the comparison alone, schematic, every corner, outside CI). The comparator is a weak-inversion NMOS pair (nfet_01v8, W 24 L 2) with LVT PMOS mirror loads (W 3 L 6) whose gm is a quarter of the pair's, and an 8 uA tail. Its output can only rise once the loads have headroom and the array side of the pair conducts, so below its working range it stays low and the reset is asserted. A supply that stops at 1.0 V or at 1.3 V after a 1 us ramp keeps rst_n under 0.13 V in every sample at every corner, and after a 0.1 us ramp under 0.08 V (por bench with the faster ramp, three samples a corner, outside CI). rst_n no longer takes en, which reaches ``lna_ctrl`` by its own pin.

   After the change the release has a sigma of 4.5 mV from the pair, 3.1 mV from the loads, 1.6 mV each from the feeds and PTAT resistor and from the PNPs, 1.0 mV from the divider and 0.4 mV or less from the rest (same method, ss_cold). The por bench with 10 samples gives, on the schematic:

   ==============  ============  =====  ==========  =====  ==============
   Corner          Release (V)   Sigma  Fall (V)    Sigma  Least
                   mean          (mV)   mean        (mV)   hysteresis (V)
   ==============  ============  =====  ==========  =====  ==============
   tt              1.530         6.3    1.452       6.2    0.077
   ss_cold         1.522         6.1    1.442       6.1    0.080
   ss_hot          1.522         7.0    1.444       6.9    0.077
   ff_cold         1.527         5.7    1.448       5.7    0.078
   ff_hot          1.534         6.6    1.459       6.5    0.074
   ss_cold_low_rc  1.522         6.2    1.444       6.2    0.077
   ss_hot_low_rc   1.525         7.0    1.451       6.8    0.074
   ff_hot_low_vdd  1.534         6.6    1.459       6.5    0.074
   ==============  ============  =====  ==========  =====  ==============

   The worst release at mean + 5 sigma is 1.567 V (ff_hot), the lowest at mean - 5 sigma 1.486 V (ss_hot), and the worst fall point at mean + 5 sigma 1.491 V (ff_hot). On the calibration bench (extracted core, no mismatch) the release comes 12 ns after t_valid at ss_cold and 35 ns at ff_hot on the 1 us ramp, whether en is tied to vdd or not, and 103 ns and 78 ns on the 0.1 us ramp, against 65 ns at ss_cold before. At ss_hot with low res and cap on the 0.1 us ramp with en tied, it comes 168 ns after t_valid and done still rises at 1.84 us, as before. Row bias_clock_phase_release now puts the clock edge 10 ns after en, 2 ns before the new release. The reset draws 36.9 uA at tt from 1.8 V (por bench, schematic, no mismatch), against 36.7 uA before. With mismatch, all 50 samples of the bias row now calibrate (calibration bench, 10 samples at each of the five corners, extracted core). Sample 4, which never released before, gives 3.42 % at ss_cold and 1.97 % at ss_hot, and the worst is still 3.95 % at ff_cold sample 4.

Power-on reset slow on a fast supply ramp
   The first cut of the new comparison had 24 PNPs of W 3.4 um in the array, a W 40 L 4 pair and 4 uA in the tail. Before the PNPs conduct, the array node charges through 150 to 260 kohm into about 1 pF of gate and emitter junction, so on the 0.1 us ramp at ss_cold the reset released 0.33 us after t_valid (lna_ref and lna_por alone, no mismatch, schematic). The PNPs are now W 0.68 um (0.6 fF of emitter junction each against 10 fF) and the pair W 24 L 2. The mirror node then came down from the supply in about 100 ns after a fast ramp, so the tail now carries 8 uA and the gain device that loads the comparator output is W 1 L 4 instead of W 4 L 8. The same run now releases 86 ns after t_valid.

Steering fault blind on the drawn core
   The planted fault that cross-wires the drivers of segment C patched the schematic of ``lna_core``, which no longer matched its layout once the core was extracted, and the sparam bench read inner nets of the core that a mismatched extraction does not name. The fault now cross-wires the drivers in ``layout/lna_core.py``, and the operating points of the pull-ups and the preamp moved from the sparam bench to the loops bench. Under the fault the gain step is -3.0 to -3.3 dB.

Latch clock gate left untimed in the flow
   ``latch_clk`` is the clock gated by the fire register, and synthesis made the gate a nor2b_1 with an inverted input, so OpenSTA inferred no clock gating check, and a glitch of fire against clk at the gate went untimed. The constraints now find the gate by walking back from the port and put a hold data check from its clock pin to its enable pin. The check first compared edges a cycle apart (100.3 ns of hold slack), so a hold multicycle of -1 puts both on the same edge (0.31 ns at the fast corner when it was added). Its setup counterpart to the falling edge paired the wrong edges in OpenSTA (-50.7 ns, then +149 ns with a setup multicycle of 2), so it is not checked, and the constraints say so. The path has half a clock period.

Low-gain IIP3 of the first model above the two-tone figure
   The first model took each transistor's term of the low-gain IIP3 from a1 and a3 of a DC sweep at fixed drain and body voltage, referred to the port through the gain to its vgs. At tt it gave -8.60 dBm (model bench, extracted core), and the low-gain two-tone transient of the whole circuit (``make two-tone``, tones at 2.43 and 2.45 GHz, extracted core) gave -9.96 dBm, a difference of 1.36 dB. With the vgs of M1 and M3 saved in a run at -35 dBm, the product split into a stage-1 part of -4.40 dBm and a part from M3 alone of -8.54 dBm, nearly in phase, against model terms of -4.08 and -6.71 dBm. A 1 uF ideal capacitor across the DC degeneration of M1 (a diagnostic copy, not the design) raised the stage-1 part by 1.56 dB, and one across the degeneration of M3 raised the M3 part by 0.40 dB. One cause is therefore the second-order current at the 20 MHz tone spacing, which develops a voltage across the degeneration and mixes back through a2. The rest of the M3 part comes from its drain: M3 sits at vds 0.37 V, near the edge of saturation, and its drain swings by 0.46 of its vgs, so the cross terms in vgs and vds that a sweep at fixed drain leaves out make its effective a3 about 25 % larger. The first model also left out the feedback through Ls and the input match at the product frequency, which divides the product of M1 by about 1.45, and in the M1 term the errors nearly cancelled.
   The model now fits a fifth-order series in vgs, vds and vbs to a DC sweep of each device over +-50 mV, and takes the mixing from ac runs of the low-gain circuit with a current placed across each channel at the difference and sum frequencies and at the products. It assumes the 20 MHz spacing of the two-tone bench. The model was changed after the two-tone check showed the difference, and nothing in it is fitted to the two-tone result. The same calculation predicted the change of both diagnostic runs within 0.12 dB. The model bench now gives -9.59 dBm at tt, 0.38 dB above the two-tone figure. About 0.6 dB of optimism remains in the stage-1 term and is not modelled.

Overshoot after en not removed
   The five wait cycles after the synchroniser were not cut to two, which would bring done within 1.4 us of the later of rst_n and en. Transients of the whole circuit on the 0.1 us ramp with the extracted core and no mismatch, with the search still waiting at mid-scale, show where the replica's overshoot comes from. At tt rep reaches 0.43 V 0.12 us after en against its settled 0.316 V, and it stays within 1 mV of it only from 0.6 us. Two branches start slowly while en is low holds them off. The vcas output of the mirror is one unit (20 uA), and it charges the 2 pF vcas MIM and the 1.06 pF MIMs of the three gate buses that high gain connects to it, so vcas reaches 1.0 V 0.45 us after en at tt and 0.6 us at ss_hot. Until then the cascode of MB3 is off and the 50-unit bias3 output sits at 1.6 to 1.8 V in triode. The MB1 loop raises bias1 through its 40 kohm pull-up into the 1.25 pF Miller MIM and, through 10 kohm, the 4 pF input DC block, so the 35-unit ib1 output also sits near vdd for 0.3 us at tt and 0.55 us at ss_hot. Both outputs leave triode late and move the shared gate line of the mirror, and rep with it. Diagnostic copies of the netlist (not the design) showed each part. A 10 kohm pull-up brought ib1 down within 0.3 us at tt, but rep still moved by 20 mV at 0.5 us through the bias3 output. An NMOS diode from bias3 to vcas, which conducts only while bias3 is far above vcas, brought vcas to 1.1 V within 0.3 us at tt, but at ss_hot and ss_cold it stops near 0.7 V, and rep still moves by 15 to 35 mV at 0.55 us there. An NMOS diode from ib1 to bias1 stops near 1.0 V and left the MB1 loop as slow as before. LVT PMOS diodes with their wells at their sources (bias3 into vcas and ib1 into bias1), together with the 10 kohm pull-up, bring vcas to 1.05 V within 0.2 us at tt, but at ss_cold rep is still 5 % above its settled value 0.45 us after en, the earliest first decision that two wait cycles allow, because MB3 overshoots by 14 % while the bias3 output leaves triode. The cure needs a larger vcas output or a start-up path inside the drawn core, with a faster MB1 loop whose phase margin the loops bench shows again. It is not built, so the wait stays at five cycles and done rises up to 1.84 us after t_valid (``release_to_done`` in ``signoff/pending``).

Trimmed bias following the supply
   With the trim made at 1.45 V and the code held, the bias at 1.98 V was 2.10 % (ff_cold) to 8.51 % (ff_hot with high res and cap) above its trimmed value, and still 0.86 to 3.16 % with the trim at 1.62 V (supply_rise bench, extracted core, no mismatch). The bench prints the shift of each stage of the chain, and operating points at both supplies split it. The reference output rose by 0.24 to 0.42 % from 1.62 to 1.98 V (0.39 to 0.80 % from 1.45 V) and the DAC by 0.02 to 0.18 % more. The PTAT part came from its 1:8 pair, whose drain moved by 5.1 mV at ss_cold from 1.45 V, 3.2 mV of it with ncascode, a bias made from an uncascoded copy of the core current. The CTAT part came from its uncascoded bias (2.7 % at ss_cold), and the output sink under vbp ran at 0.11 V of drain, because vbp is only 0.19 V at ss_cold and 1.45 V. The mirror in ``lna_core`` added 0.14 to 0.28 % between idac and the replica from 1.62 V, because its NMOS output cascode holds nsource1 only to 6 mV while its drain pcasc follows vdd, and 3.5 % at ss_cold from 1.45 V, where that cascode has no headroom left. Its outputs then rose against the replica wherever their cascodes had lost headroom at the trim supply. The bias3 output sits 0.47 V under vdd at ss_hot and 1.62 V (0.40 V at ff_hot and 1.45 V), and the vcas output 0.31 V under vdd, so vcas rose by 50 mV up to 1.98 V and the drains of M3 and MB3 by 42 to 47 mV. The ib1 output was held by the MB1 gate loop, whose pull-up was a 40 kohm resistor from vdd, so the sense current followed vdd and ib1 sat only 0.38 V under vdd at ff_hot with high res and cap at 1.62 V, 0.50 V at 1.98 V.

   The pull-up of the MB1 gate loop is now a PMOS copy of the DAC unit current on vbp (W 40 um, L 2 um, 12 to 18 uA over the corners, within 3 % from 1.5 to 1.98 V). The drop of ib1 under vdd now moves by about 35 mV from 1.5 to 1.98 V, against 0.21 V at ff_hot from 1.45 V before, and lies between 0.42 V (ff_hot with high res and cap) and 0.81 V (ss_cold). With the trim at 1.62 V the ib1 branch moves by 0.18 to 0.68 % and M1 by 0.04 to 0.33 % (before 0.48 to 3.11 % and 0.58 to 3.16 %), and at ff_hot with high res and cap the row figure falls from 3.16 to 1.05 %. In runs with the extracted core, the loops bench gives 85.0 to 86.4 degrees for the MB1 loop at tt, ff_hot and ss_cold, the project's calibration rows hold at 1.16 to 1.62 % over the five corners (bias row at tt, 10 mismatch samples, worst 2.80 %), the main bench gives 14.68 mW at tt, the noise and sparam benches give the figures of before at tt and ff_hot, and the startup bench gives 0.31 and 0.40 us at ff_hot and ss_hot on the 0.1 us ramp, as before. With en tied to vdd at ff_hot with high res and cap, the calibration_tied bench of the crossings gives a bias error of 2.98 % on the 100 us ramp (3.97 % before, design review finding R17) and 3.26 % on the 0.1 us ramp.

   Three changes of the reference were tried and withdrawn. Copies of the core current at L 16 um for ncascode and the CTAT bias, with the pair and output cascodes at L 4 um, took the reference part at ss_cold from 0.42 to 0.25 % (trim at 1.62 V), but they put about 2000 um2 of gate on pgate, and the calibration at tt then ended at code 11 with a 6.3 % error. With cascodes of L 4 um in the PTAT core, the CTAT mirror and the sum, and a cascode on the ncascode copy in place of the long copies, it was 0.21 %, but the reference started 1.16 us after a valid supply at ff_hot on the 0.1 us ramp (0.31 us before), and the calibration at ff_hot never raised done. The L 4 um cascodes alone gave 0.40 % and 0.51 us, and the calibration at ff_hot still did not end. ``lna_ref`` is therefore unchanged.

   The row is still missed at every corner, at 2.10 to 8.44 % with the trim at 1.45 V and 0.86 to 1.33 % at 1.62 V, and the worst branch is now M3 or MB3 everywhere. That part lies in the drawn core, which was not changed. Its bias3 node (the gate voltage of MB3 with its degeneration, 1.15 to 1.17 V at ss) and its vcas replica (about 1.3 V at ss) leave their output cascodes no headroom below about 1.65 V and 1.8 V at ss, and a schematic copy of the core with the vcas output uncascoded gave 1.29 % at ss_hot with the trim at 1.62 V, and 1.26 % with the cascode drop of the mirror also halved. The bias3 and vcas outputs need a form that works 0.35 V under vdd, and the NMOS output cascode a drain that does not follow vdd.

   The lowest trim supply at which the code equals the code trimmed at 1.62 V, or differs from it by one LSB with the bias error within 6 % at the trim supply and at 1.98 V, comes from sweeps of trim_vdd from 1.62 V down to 1.30 V in 20 mV steps (supply_rise bench, extracted core, no mismatch). The replica keeps the code right further down than the outputs keep their current, so the table also gives the lowest supply at which the bias at the trim supply is still within 6 %. The held-code shift to 1.98 V is above 0.5 % at every supply of the sweep.

   ===============  ============  ==============  =================  =============  ================
   Corner           Code, 1.62 V  Code correct    Bias within 6 %    Shift, 1.62 V  Shift, 6 % floor
   ===============  ============  ==============  =================  =============  ================
   tt               14            1.34 V          1.40 V             0.86 %         7.23 %
   ss_cold          18            1.48 V          1.48 V             1.09 %         5.63 %
   ss_hot           17            1.46 V          1.48 V             1.33 %         5.87 %
   ff_cold          9             1.38 V          1.38 V             0.90 %         5.02 %
   ff_hot           8             1.36 V          1.42 V             0.99 %         5.04 %
   ff_hot, high rc  21            1.30 V or less  1.42 V             1.05 %         6.77 %
   ===============  ============  ==============  =================  =============  ================

Noise figure without margin at the hot corners
   The high-gain noise figure met its row with no margin: 3.02 dB at tt, 4.07 dB at ff_hot and 4.55 dB at the crossing ss_hot_low_rc, over the specification's 4.5 dB (noise bench, extracted core). At ss_hot_low_rc the noise run of the model bench put 0.78 of the F - 1 of 1.85 on M3, 0.26 on M1, 0.23 on the de-Q resistor R1, 0.14 on the loss of Lg and 0.08 on the gate bias resistor of M1. The share of M3 falls only with the gain into its gate, and that gain spread over 3.9 dB, from 12.76 dB at ff_hot_low_vdd to 16.62 dB at ff_cold_high_rc (sparam bench). Raising stage 1's gain everywhere would have put the cold corners over the 15.5 dB of the budget (the architecture, section Budgets) and spent the low-gain IIP3.

   R1 is now an n diffusion resistor (res_generic_nd). Its sheet resistance moves by 7 % between res corners (111.6 to 128.4 ohm a square in the kit) against 14.5 % for res_high_po, and its tc1 is 1.42e-3 against 0.51e-3, so the tank loses less where the devices are slow and hot. At equal value, with the first M1, the swap alone raised the gain into M3 at ss_hot_low_rc from 12.85 to 13.59 dB and lowered it at ff_cold_high_rc from 16.62 to 15.90 dB, and the noise figure at ss_hot_low_rc fell to 4.27 dB. M1 is then 90 um wide in 15 fingers instead of 60 um, at the same 3.5 mA, which raises its gm at tt from 21.2 to 27.1 mS (gm/Id 6.1 to 7.8). The extra gate-source MIM falls from 0.14 to 0.12 pF so that the gate capacitance stays as it was, Ls falls from 0.975 to 0.75 nH (still Q 10) for the 50 ohm real part, and MB1 grows from 12 to 18 um to keep the ratio of 1:5. The added gm raised the gain into M3 by about 1.9 dB at tt, and R1 was lowered from 91 to 72 ohm to take most of it back. M1 at 80 um (ten fingers of 8 um, with R1 at 80 ohm) spread the gain more, 15.54 dB at ff_cold against 13.96 dB at ss_hot_low_rc, so 90 um was kept.

   With the wider M1, abs(S11) rose just above 1 between 0.25 and 0.42 GHz at ss_cold and ff_cold_high_rc (mu -1.13). Below the resonance of Ls with the 40 pF bypass of the DC degeneration, the source of M1 is capacitive, and the gate sees a negative real part that only the gate bias resistor damps. The bypass is now 60 pF, and mu at those corners is 1.124 and 1.125, with its least value at 0.1 GHz. The gate bias resistor stays at 10 kohm for the same reason. At 15 kohm abs(S11) again passed 1 near 0.3 GHz at ss_cold, ss_hot, ff_cold and both high-rc crossings (mu -1.17 at ff_cold), although the noise figure at ss_hot_low_rc would have fallen from 3.97 to 3.87 dB. At 20 and 40 kohm the first M1 did the same.

   Noise, sparam and model benches at the five corners and the five crossings, extracted core, no mismatch, before the change and after it. NF is the worst of the band, S21 the worst of the band in high gain, g3 the gain from the incident wave to the gate of M3 at 2.44 GHz, S11 the worst of the band over every gain step, mu the least from 0.1 to 20 GHz over every gain step, and IIP3 the low-gain IIP3 of the model.

   ===============  =============  =============  =============  ===============  =============  ===============
   Corner           NF (dB)        S21 (dB)       g3 (dB)        S11 (dB)         mu             IIP3 (dBm)
   ===============  =============  =============  =============  ===============  =============  ===============
   tt               3.02 / 2.86    18.04 / 18.11  14.58 / 14.67  -11.27 / -11.39  1.130 / 1.130  -9.59 / -10.45
   ss_cold          2.31 / 2.26    17.80 / 17.30  15.31 / 14.81  -12.72 / -11.15  1.125 / 1.125  -10.03 / -10.52
   ss_hot           3.98 / 3.64    14.90 / 15.35  14.40 / 14.87  -10.64 / -9.62   1.119 / 1.119  -8.98 / -10.10
   ff_cold          2.07 / 1.94    18.38 / 18.50  14.94 / 14.97  -10.29 / -12.46  1.104 / 1.104  -11.44 / -12.47
   ff_hot           4.07 / 3.57    14.03 / 15.04  13.21 / 14.14  -9.05 / -10.12   1.116 / 1.116  -9.46 / -10.82
   ff_hot_low_vdd   4.32 / 3.82    13.60 / 14.57  12.76 / 13.65  -8.79 / -9.70    1.116 / 1.116  -9.24 / -10.53
   ss_cold_low_rc   2.59 / 2.44    16.33 / 16.47  13.69 / 13.74  -9.68 / -11.30   1.105 / 1.105  -9.41 / -10.39
   ss_hot_low_rc    4.55 / 3.97    13.11 / 14.24  12.85 / 13.88  -8.89 / -10.14   1.117 / 1.117  -9.17 / -10.69
   ff_cold_high_rc  1.86 / 1.80    20.86 / 20.35  16.62 / 16.12  -15.58 / -13.18  1.124 / 1.124  -12.41 / -12.81
   ff_hot_high_rc   3.61 / 3.33    16.54 / 16.86  14.82 / 15.16  -10.93 / -9.53   1.118 / 1.118  -9.40 / -10.35
   ===============  =============  =============  =============  ===============  =============  ===============

   Every other row that was rerun holds. The gain step is 11.84 to 12.48 dB and the model agrees with the transistors within 0.055 dB. The worst loop phase margin is 72.8 degrees (loops bench, ff_hot), and the MB1 loop has 85.9 degrees or more. The supply power at tt is 14.70 mW (main bench). Without mismatch the bias rows give at most 1.60 % (tt), and 1.07 to 1.38 % at the other four corners. With 10 mismatch samples the worst bias error is 2.65 % at tt, 2.63 % at ss_cold, 3.00 % at ss_hot and 2.45 % at ff_cold (calibration bench, extracted core), against 3.95 % before. At ss_cold samples 4, 7 and 9 give no value, because lna_por stays in reset. The n diffusion resistor carries no mismatch parameter, so every device after it in the netlist takes other draws of the fixed seeds, and samples 7 and 9 are other dies than before. At ss_hot every sample now calibrates, sample 4 included. In the same run with R1 drawn as a 72 ohm res_high_po, only sample 4 stopped in reset, and the worst of the other nine was 3.28 %.

   The stretch of 3.5 dB is still missed at ss_hot (3.64 dB) and ff_hot (3.57 dB), and at the crossings ff_hot_low_vdd (3.82 dB) and ss_hot_low_rc (3.97 dB). At ss_hot the F - 1 of 1.31 holds 0.45 from M3, 0.26 from M1, 0.16 from R1, 0.14 from Lg, 0.06 from M2 and 0.06 from the gate bias resistor. More gain would shrink the part of M3, but R1 is held by the low-gain IIP3 at ff_cold_high_rc, -12.81 dBm against the -13 dBm of the budget, and at 74 ohm it was -12.93 dBm there. A gain raised at 85 C alone would not reach the stretch either, because the gain into M3 at ss_hot is already 14.87 dB, and the 0.63 dB left under the 15.5 dB of the budget would take about 0.075 off F - 1 (from the 0.56 of M3 and the stage-2 cascodes), no more than the 0.073 that 3.5 dB needs, so the stretch at ss_hot has no margin to win by gain. The wider M1 spends part of that margin, because its own term at ff_cold fell from -6.22 to -8.85 dBm at gm/Id 10.6. The gain into M3 at ff_cold_high_rc is 16.12 dB, still over the budget's 15.5 dB at that crossing, while at the five corners it lies between 14.14 and 14.97 dB. The peak of the gain into M3 at tt moved from 2.41 to 2.37 GHz, and the tank was not retuned, since the noise figure at tt varies only from 2.76 to 2.86 dB over the band.

Bias budget at 3 sigma
   The plan's budget of the bias error gave 3.6 % systematic and 3.4 % random at 3 sigma, over the specification's 6 %, and it was to be closed with the cheapest lever. With measured terms it is further off. Half an LSB at the lowest code found (code 7 at ff_hot) is 1.61 %, the rise of the supply from 1.49 V to 1.98 V with the code held moves the bias by up to 5.28 % (row supply_rise), and the M3 branch has a sigma of 1.30 to 2.43 % over the 10 samples of each corner (calibration bench, extracted core), about 7.3 % at 3 sigma, which holds the M3 pair, the common error of the loop and the scatter of the rounding. A sixth DAC bit would halve the rounding, but it costs two clock cycles, which only a shorter wait could pay for within the 2 us, and the wait stays at five cycles (see overshoot after en not removed). The random part of the M3 branch needs more DC degeneration under M3 and MB3, which the bias3 headroom at ss limits (see bias row, third attempt). Neither is built, so the budget stays open in ``signoff/pending``. Every one of the 50 samples of the bias row holds 6 %, at 4.21 % or less (tt, sample 8), because the row trims at the corner's own supply.

Stage-2 mirror outputs without headroom at the trim supply
   The bias3 output fed the gate of MB3 through its cascode, so its node sat at VGS of MB3 plus the degeneration drop, and the vcas output fed a replica at about 1.3 V. At 1.49 V, the lowest release voltage of the reset, the PMOS unit and cascode of these outputs kept 0.32 to 0.44 V (bias3) and 0.20 to 0.40 V (vcas) against the 0.5 V they need, and the same node held the degeneration of the M3 pair at 45 ohm (supply_rise bench, schematic, no mismatch, every corner).

   The gate of MB3 is now set by a level shift. 49 cascoded units feed the drain of the MB3 cascode (node cascode3), and the 50th unit, uncascoded, feeds bias3 and reaches cascode3 through 18.5 kohm, so MB3 still carries 50 units while cascode3 sits about 0.4 V under its gate. A 1 pF MIM across the resistor keeps the loop a plain diode above a few MHz. The shift unit is drawn at the unit's W/L with L 4 um, because its drain follows vdd. vcas comes from one uncascoded unit into a replica of the common-gate units at their current density (W 1.6 um) and 26.5 kohm, since vcas sits within 0.3 V of vdd at ss. An NMOS diode from cascode3 to vcas charges the vcas and bus MIMs after en and is off once MB3 conducts. With the headroom freed, the degeneration units of M3 and MB3 are 400 ohm instead of 225 ohm (80 and 200 ohm, 0.2 V), and the bypass is 152 pF (four MIMs of 138 um, drawn right of the straps), which keeps the source impedance at the 20 MHz tone spacing at 43 ohm against 44 ohm before. The MB3 cascode is 96 um wide instead of 80 um, which brings mirror3 to drain3 and the M3 branch within 0.15 % of 2.5 times MB3 without mismatch. The mirror then uses 105 of the 108 unit places. The MB3 loop gives 97.3 to 101.8 degrees of phase margin (loops bench, schematic, every corner).

   Drop under vdd at 1.49 V of each node fed by a mirror output, and the supply power at tt (supply_rise and main benches, schematic, no mismatch). bias3 and vcas are now fed by uncascoded units and need only the unit's 0.21 to 0.31 V.

   ========  ==============  ==============  ==============  ========  ========
   Corner    bias3, before   cascode3, now   bias3, now      vcas      vcas
                                                             before    now
   ========  ==============  ==============  ==============  ========  ========
   tt        0.381 V         0.610 V         0.268 V         0.283 V   0.230 V
   ss_cold   0.324 V         0.577 V         0.195 V         0.200 V   0.166 V
   ss_hot    0.345 V         0.552 V         0.201 V         0.245 V   0.197 V
   ff_cold   0.443 V         0.659 V         0.355 V         0.342 V   0.286 V
   ff_hot    0.433 V         0.636 V         0.340 V         0.395 V   0.315 V
   ========  ==============  ==============  ==============  ========  ========

   The pairs bench (schematic, 20 samples) gives a sigma of the M3 pair of 0.75, 0.74 and 0.79 % at tt, ss_cold and ff_cold (1.25, 1.29 and 1.31 % before), of the bias3 output against the replica 0.35, 0.45 and 0.38 % (0.40, 0.50 and 0.43 %) and of the common error 0.55, 0.62 and 0.58 % (0.64, 0.75 and 0.70 %). The RF rows hold at every corner (schematic, before and after): the worst noise figure is 3.60 dB (3.56 dB) at ss_hot, the worst in-band S21 14.56 dB (14.42 dB) at ff_hot, the gain step 11.56 to 12.22 dB (11.58 to 12.22 dB), S11 -9.62 dB and mu 1.105 or more as before, and the low-gain IIP3 of the model bench -12.75 dBm (-12.66 dBm) at ff_cold. The lower M3 drain voltage at ss costs 0.2 to 0.4 dB of S21 there. The supply power at tt is 14.680 mW (14.685 mW).

Supply-flat row after the headroom rebuild
   The M3 branch still moves by 0.71 to 0.87 % from 1.62 to 1.98 V with the code held (supply_rise bench, schematic, no mismatch), against 0.5 %, and by 0.86 to 1.30 % before. The bench splits the chain. The DAC output moves by 0.25 to 0.46 % (the reference by 0.24 to 0.42 %), the replica by 0.46 to 0.69 %, MB3 by 0.55 to 0.75 % and M3 by 0.71 to 0.87 %. The worst corner of MB3 is ss_cold, where the DAC and reference alone leave 0.04 % to the core. The core adds about 0.1 % at each of four steps. The NMOS output cascode has its drain on pcasc, which follows vdd, so the NMOS output moves 0.1 to 0.2 % against idac. The rep cascode sees 0.36 V more across it at 1.98 V while the diode cascode does not, which adds 0.06 to 0.14 %. MB3 adds 0.06 to 0.07 % over the replica, where the uncascoded shift unit is the one output whose drain voltage follows vdd. M3 adds 0.08 to 0.18 % over MB3, because the drains of the common-gate units sit on vdd2 and follow it, while the drain of the MB3 cascode does not.

   Signed error of each stage-2 branch after the trim at 1.49 V, mean and 3 sigma of 20 samples, at 1.62 V and at 1.98 V (supply_rise bench, schematic). The limit is 6 %.

   ========  =========================  =========================  =========================  =========================
   Corner    MB3, 1.62 V                MB3, 1.98 V                M3, 1.62 V                 M3, 1.98 V
   ========  =========================  =========================  =========================  =========================
   tt        -0.26 % +- 1.68 %          +0.30 % +- 1.68 %          -0.23 % +- 3.18 %          +0.48 % +- 3.20 %
   ss_cold   +1.34 % +- 2.31 %          +2.10 % +- 2.33 %          +1.50 % +- 4.28 %          +2.38 % +- 4.34 %
   ss_hot    +0.02 % +- 2.46 %          +0.57 % +- 2.48 %          +0.13 % +- 3.26 %          +0.88 % +- 3.36 %
   ff_cold   -0.12 % +- 1.93 %          +0.55 % +- 1.91 %          -0.14 % +- 3.55 %          +0.73 % +- 3.54 %
   ff_hot    -0.37 % +- 3.37 %          +0.28 % +- 3.37 %          -0.46 % +- 4.76 %          +0.39 % +- 4.79 %
   ========  =========================  =========================  =========================  =========================

   Before the rebuild M3 reached -5.31 % (ff_cold, 1.62 V) and +6.59 % (ss_cold, 1.98 V). Now only M3 at ss_cold and 1.98 V misses, at +6.72 %. Its sigma over these samples is 1.45 %, of which the M3 pair gives 0.89 % (1.07 % before), and its mean of +2.38 % holds the supply drift and the low NMOS output at the trim.

   At ss_cold and 1.49 V pcasc is only 0.05 V above the sources of the NMOS output cascode, so the NMOS output is 1.1 % low at the trim against 1.62 V, and the early error of every branch carries it. Four changes were tried and withdrawn. With the pcasc resistors cut from 3.5 to 2.4 kohm the PMOS units at ff_hot sat at 0.29 V under vdd against a vdsat of 0.31 V, and the replica moved by 0.71 %. NMOS cascodes at L 2 um lowered the unit drains to 0.19 V, and the NMOS output moved by 0.45 % at tt against 0.42 %. An input resistor of 11 kohm instead of 13 kohm left the early error at ss_cold at 1.61 % and raised the shift at every other corner. PMOS cascodes at L 0.5 um (with the 11 kohm input resistor) gave the units 0.08 V more, but the replica then moved by 0.58 to 0.72 %. A separately biased pcasc, which would put the NMOS output on pgate with 0.3 V more, was not built, because the cascode gates are about 36 pF, and a bias branch of a few uA, all that the 14.7 mW power leaves, would give that line a time constant near 1 us by estimate. A drain of xmnoutc that does not follow vdd needs a second NMOS cascode, and it does not fit under pgate at ss_cold and 1.49 V.

Start-up after en with the rebuilt bias
   On the 0.1 us ramp with the code held (diagnostic transients of the calibration bench's supply and enable, schematic, no mismatch), the replica current stays near zero for the first 0.15 us after en, because the reference and DAC have not started. The vcas node then settles with the 26.5 kohm replica against about 5 pF of vcas and bus MIMs. At ss_cold vcas is within 1 % of its final value 0.82 us after en (1.15 us before), rep and MB3 after 0.70 us (0.76 us). At ss_hot the figures are 0.75 and 0.68 us (1.16 and 0.78 us). 0.4 us after en vcas is still 22 to 24 % low and rep 11 to 16 % high, and MB3 only passes within 0.5 % of its final value on its way down from an 18 % overshoot. The target of 1 % at 0.4 us is not met. A faster vcas needs more current in its replica or a buffer, and the supply power at tt is already at 14.68 mW.

Drop of ib1 spread by the threshold of its sense device
   The MB1 gate loop held ib1 under vdd by the VSG of one LVT PMOS at the pull-up current, which spread from 0.42 V (ff_hot with high res and cap) to 0.81 V (ss_cold) at the corner's supply, and to 0.89 V at ss_cold with low res and cap at 1.49 V (supply_rise bench, extracted core, no mismatch). At the low end the PMOS output of the mirror had less than the 0.5 V it needs. At the high end the copy cascode of MB1 sat in triode at ss_cold and ss_hot (VDS 0.08 V against a VDSAT of 0.13 V at ss_cold), so MB1 saw its drain 44 mV under that of M1. The window between the two is only 0.5 to about 0.63 V at ff_hot, because the copy cascode's VGS is 0.80 to 0.89 V over the corners.

   The drop is now the VSG of a standard PMOS (W 28 um, L 0.7 um) at the pull-up current less the VGS of an LVT NMOS follower from ib1 in weak inversion, so the thresholds of the two kinds track over process. With the follower's body at vss, its body effect took 70 mV off the drop from 1.49 to 1.98 V at ff_hot and ss_cold and put the copy cascode in triode at 1.49 V, so the follower's body is tied to its source, which needs an isolated p-well (deep n-well) when stage 1 is drawn. The enable switches of the pull-up and the follower feed first sat in their sources, where their drop moved the copied currents by 6.5 % from 1.49 to 1.98 V, so they sit in the drains. The drop now lies between 0.54 V (ss_hot) and 0.69 V (ff_cold) at the corners and crossings, at 1.49 V and at the corner's supply alike, and moves by under 3 mV from 1.49 to 1.98 V (supply_rise bench and operating points, extracted core, no mismatch). The copy cascode keeps at least its VDSAT at every corner, with the least margin at ff_cold and 1.49 V (0.116 V against 0.111 V).

   ===============  ===========  ===========
   Corner           Drop before  Drop after
                    (V)          (V)
   ===============  ===========  ===========
   tt               0.644        0.610
   ss_cold          0.806        0.664
   ss_hot           0.677        0.542
   ff_cold          0.622        0.682
   ff_hot           0.507        0.562
   ff_hot_high_rc   0.418        0.550
   ss_cold_low_rc   0.887        0.672
   ss_hot_low_rc    0.782        0.555
   ===============  ===========  ===========

   The drops are at the corner's supply, those of ss_cold_low_rc and ss_hot_low_rc before the change at 1.49 V. The loop's DC gain rose with the copy cascode out of triode (7300 at 1 kHz at ss_cold), which put its dominant pole near 1 kHz, so the loops bench now sweeps from 10 Hz. With the kick sense device as large as the compare device, the extra gate load on the follower output took the MB1 loop's phase margin to 54.9 to 61.5 degrees. At a quarter of the size it is 65.2 (tt), 64.7 (ss_cold), 67.2 (ss_hot), 62.1 (ff_cold) and 64.3 degrees (ff_hot) (loops bench, extracted core), against 85 to 86 before. The RF figures at tt, ss_hot and ff_hot are those of before (sparam and noise benches, extracted core): worst high-gain S21 18.10, 15.35 and 15.03 dB, S11 -11.38, -9.61 and -10.11 dB, mu 1.130, 1.119 and 1.116, worst noise figure 2.86, 3.64 and 3.57 dB. At tt the main bench gives 18.13 dB and 14.70 mW, and the model bench a low-gain IIP3 of -10.45 dBm. At the five crossings the MB1 loop has 59.9 to 69.6 degrees (loops bench).

Slow start of the MB1 loop after en
   After en the pull-up alone raised bias1 through the 1.25 pF Miller MIM and, behind 10 kohm, the 4 pF input DC block, so the ib1 output sat near vdd in triode for 0.3 us at tt and 0.55 us at ss_hot and moved the gate line of the mirror. A start-up kick now charges bias1. A quarter-size copy of the compare device sources into the node kick against a sink of about 1 uA, so while ib1 is near vdd and the copy is off, kick falls and a PMOS (W 2 um, L 0.5 um) drives bias1 from vdd. Once ib1 leaves triode the copy carries 3 to 5 times the sink, and kick sits at vdd. On the calibration bench with the code held at the trial of bit 4 (extracted core, no mismatch, five wait cycles), the drop of ib1 is within 15 mV of its final value 0.3 us after the later of en and rst_n at ss_cold and ss_hot on the 0.1 and 1 us ramps. Before, it was still 0.26 to 0.39 V at 0.4 to 0.45 us at ss_hot on the 0.1 us ramp. The chain cannot start earlier than the reference, which at ss_hot on the 0.1 us ramp starts about 0.22 us after en.

   With en low the loop held bias1 near 0.2 to 0.3 V and carried 26 to 39 uA in its sense branch and pull-up, and M1 drew 0.75 uA at ff_hot. en now reaches stage 1 (port en), switches off the pull-up and the follower feed, parks the follower output and kick at vdd and holds bias1 at vss. With en low M1 draws 0.24 nA or less and MB1 0.05 nA or less at every corner and crossing, and the loop's devices 0.1 uA or less, the most at ff_hot in the off pull-up switch (operating points, extracted core). With en high the loop carries 12 to 20 uA in the pull-up and in the compare device, 3 to 5 uA in the follower and its feed, and about 1 uA in the kick sense, so the supply current at tt rose by about 9 uA.

Held-code supply shift of MB1 after the drop was made flat
   With the drop of ib1 held within 3 mV from 1.49 to 1.98 V, the MB1 and M1 branches move more with the code held than before at most corners (supply_rise bench, trim at 1.49 V, extracted core, no mismatch). Row supply_flat is unchanged (0.83 to 1.33 %), since M3 or MB3 in lna_core is the worst branch at every corner.

   ===============  =============  =============
   Corner           MB1 shift (%)  M1 shift (%)
                    before, after  before, after
   ===============  =============  =============
   tt               0.37, 0.39     0.23, 0.32
   ss_cold          0.75, 0.76     0.42, 0.71
   ss_hot           0.36, 0.37     0.19, 0.33
   ff_cold          0.46, 0.47     0.26, 0.23
   ff_hot           0.18, 0.35     0.03, 0.20
   ff_hot_high_rc   -0.24, 0.36    -0.32, 0.24
   ===============  =============  =============

   The ib1 output of the mirror still gains 0.004 to 0.005 % a mV of drop near 0.5 to 0.56 V. The old drop fell by 27 to 39 mV from 1.62 to 1.98 V, which took up to 0.17 % off the rise of MB1 that the mirror gives (its replica rises by 0.44 to 0.50 %). At ss_cold the old copy cascode sat in triode, and M1 moved 0.33 % less than MB1, where the two now move together. The rise is the mirror's and is not offset in stage 1, because a drop made to follow vdd is what moved the early trim before (see trimmed bias following the supply). This is not fixed.

First SAR decisions still taken during the replica overshoot
   Row bias_code_margin sets the bench current so that the trial of bit 4 lies 2 % under its target (19.11 uA at ss_cold and 19.65 uA at ss_hot, from a DC run at code 16) and compares the code that the logic finds with that of a DC trim search at the same current (code 16 at both). With five wait cycles the logic finds code 16 at both corners on the 0.1 and 1 us ramps (code_margin bench, extracted core, no mismatch). With two wait cycles, built for this run only, it finds code 15 at ss_hot on both ramps (margin -1), and code 16 at ss_cold, where done rises 1.44 us (0.1 us ramp) and 1.34 us (1 us ramp) after t_valid.

   The replica at the trial of bit 4, in the five-cycle runs, against its value just before the first decision:

   =====================  =========  =========  =========  =====================
   Corner and ramp        +0.45 us   +0.55 us   +0.60 us   Within 1 % from
   =====================  =========  =========  =========  =====================
   ss_cold, 0.1 us        +7.5 %     +9.3 %     +3.4 %     about 0.67 us
   ss_cold, 1 us          +6.5 %     +9.6 %     +6.8 %     about 0.69 us
   ss_hot, 0.1 us         +8.7 %     +6.9 %     +4.2 %     about 0.68 us
   ss_hot, 1 us           +7.2 %     +6.2 %     +3.4 %     about 0.68 us
   =====================  =========  =========  =========  =====================

   Times are from the later of en and rst_n. With two wait cycles the first decision falls 0.45 to 0.55 us after it. ib1 has settled by 0.3 us, and the overshoot follows the bias3 output of lna_core, which leaves triode only as the one-unit vcas output brings vcas up (0.77 to 0.85 V at 0.4 us against 1.2 V settled, bias3 still only 0.11 to 0.22 V under vdd at 0.45 us against 0.46 V settled). The code at ss_cold with two cycles was right although the replica was still about 7 % high at the decision, and that run is not taken as a margin. The core must bring vcas within a few mV of its final value and the bias3 output out of triode by about 0.35 us after the later of en and rst_n, so that the replica is within 1 % at the first decision. Until then the logic keeps its five wait cycles.

   With en tied to vdd and five wait cycles, done rises 1.60 to 1.70 us after the release of the reset at every corner and crossing, on the 0.1 and 100 us ramps, and at most 1.84 us after t_valid (ss_hot, ss_cold_low_rc and ss_hot_low_rc on the 0.1 us ramp), against 1.45 us. The bias error of those runs is 0.41 to 1.75 % (``make tied-ramps``, extracted core before the rebuild of its stage-2 bias, no mismatch).

Calibration bench stepping through the ringing of the bonds
   One calibration run at tt (en tied, extracted core, no mismatch, one thread, on an 8-core machine shared with two other jobs) took 17617 Newton iterations over 5645 accepted and 1250 rejected time points, and 67 % of its analysis time went to loading the devices and 23 % to factoring and solving with Sparse 1.3. The logic in Icarus and the bridges took 0.1 % of the profile, the operating point 45 iterations, and composing the deck and reading the tables under 1 s. Two things set the time points. The print step of ``.tran 1n`` was also the maximum step, so wherever nothing moved the run took about 112 points per 100 ns. After each corner of the supply ramp and in each SAR trial, the 1 nH bonds ring against the on-chip decoupling near 1 GHz, by about 80 uV peak to peak on vdd1 40 ns after the end of the ramp, and the trapezoidal rule keeps that ringing, so the step fell to about 0.08 ns for tens of ns. The step tolerance is tight because the XSPICE bridges set trtol to 1. With a 10 ns maximum step alone the run took 14180 iterations, and with the three bonds replaced by 1 mohm as well (a trial, not kept) 6262, with the same code and errors. Gear integration alone took 16018, and with the 10 ns maximum step 11886. Setting trtol back to 7 (``set xtrtol=7``) saved 30 % of the iterations but changed the code in 6 of 22 runs (9 to 10 in all four rows at ff_cold, 13 to 14 at tt with en 2 ns after the clock and in tt sample 5). Runs at reltol 1e-4 of three of them gave the original codes, so trtol stays at 1.

   The deck now integrates with gear, lets the step grow to 10 ns (a tenth of the clock period), and factors with KLU. The calibration bench at tt (four rows and ten samples), ss_hot, ff_cold, ss_cold and ff_hot (four rows each, no mismatch), extracted core, gives the same code in all 30 runs as before, every bias error within 0.003 percentage points (1.2649 to 1.2632 % at ss_hot on the 0.1 us ramp), done up to 0.3 ns later and the release within 0.1 ns. Three runs of tt sample 1 side by side with the old deck took 57.4, 58.6 and 64.1 CPU seconds before and 31.2, 28.8 and 25.5 s after (18857 iterations and 12.0 s of factoring and solving, against 12110 and 4.1 s), the en-tied row 56.2 s against 33.2 s and the 0.1 us ramp 66.3 s against 41.1 s (means of two pairs). ``signoff sim signoff/lna.toml calibration --corner tt -j 2`` (14 runs), run twice in turn with each deck, took 853 and 737 CPU seconds before and 429 and 351 s after. The bonds still set much of the remaining time points. The main bench has the same bridges and bonds and was not changed.

Main bench held to its print step
   The main bench ran ``.tran 0.2n`` with no maximum step, so ngspice held every step to 0.2 ns through the supply ramp and the search as well as the tone, about 15000 points before the tone starts. With a 10 ns maximum step and KLU, and the trapezoidal rule kept, the truncation error still sets the steps of the 2.44 GHz tone. Two tt runs side by side on the same machine (schematic stage 1, extracted core, three other simulation jobs beside them) took 132.8 CPU seconds before and 52.3 s after, with the same gain (18.018 dB), power (14.69 mW) and done time (1.6406 us before, 1.6408 us after). Gear integration with the same step limit took 46.5 s but damped the tone to 17.52 dB, so the main bench keeps the trapezoidal rule.

Input match lost with 300 fF of pad
   With the pad capacitance on rf_in raised from 150 to 300 fF and Lg moved to centre the match at 2.44 GHz (7.9 nH), S11 is -5.88 dB at tt, -6.22 dB at ss_cold and -5.42 dB at ff_hot, against -7 dB (``make pad-range``, sparam bench, stage 1 schematic, ``lna_core`` extracted). The input of the chip at 2.44 GHz and tt is 62.6 - j267 ohm, and 300 fF across it leaves 12.4 ohm of real part at rf_in, 16.4 ohm with the series resistance of Lg, which a series coil cannot raise. With 200 fF and 9.7 nH the worst S11 is -7.93 dB (ff_hot), and a centred Lg holds -7 dB at tt up to about 250 fF. This is not fixed in the IP. A pad with its protection above 200 fF needs a second matching part on the board. With ``lna_stage1`` and ``lna_dac`` drawn and extracted and Lg at 10.4 nH (``make pad-range`` on commit ed3bbff), the input at tt is 53.9 - j247 ohm, 300 fF and 7.7 nH give -5.32 to -5.74 dB, and 200 fF with 9.3 nH gives -7.66 dB at worst (ff_hot), because the real part at rf_in fell with the drawn stage (see the note on the input match moved by the drawn first stage).

Latch-up distance in the first stage-1 layout
   The first layout of ``lna_stage1`` failed Magic's LU.3 at six places, where the 20 um fingers of the gate loop's pull-up and the 14 um fingers of its compare device lay more than 15 um from the only n-tap of their row, the strip under the gates. It also failed LU.2 at both heads of the de-Q resistor R1, which had no p-tap within 15 um (``signoff run signoff/lna_stage1.toml --only drc,lvs,pex``). The tall PMOS row now has an n-tap column beside each device, and a p-tap beside R1 is tied in metal 1 to the vss run of the guard ring. The first columns ended 0.1 um short of the row's tap strip and left a sliver that failed difftap.1 and li.1, so the strip now runs to the last column.

Input match moved by the drawn first stage
   M1 and MB1 are drawn as 20 and 4 fingers of 4.5 um (15 and 3 fingers of 6 um before), so that one MB1 finger sits between each pair of the five M1 islands. On the schematic this alone raised S11 from -11.38 to -12.15 dB at tt. The first extraction then moved the input resonance from about 2.46 GHz to about 2.29 GHz and the real part at the port from 31.7 to 27.4 ohm, and S11 rose to -7.78 dB. Extraction puts 32 fF on rf_in from the bottom plate of the 4 pF DC block, and 24 fF on gate1 (12.7 fF to vss, mostly the gate bias resistor and its lead, and 11.3 fF to source1). Runs of the extracted netlist at tt with one group of capacitors left out (ngspice on the deck of the sparam run, outside signoff) gave -11.11 dB without the capacitance on rf_in and -9.46 dB without that on gate1. The 419 fF from the bottom plate of the degeneration bypass (source1) to the substrate raises the effective Ls a little and helps (-7.33 dB without it). The DC block has its bottom plate on rf_in because the same plate on gate1 costs more of the real part. At these sizes the real part seen through Lg peaks where the gate-source total equals the capacitance at rf_in, so the gate-source MIM barely moves it (27.4 ohm from 5.2 to 7.8 um), and only less capacitance at rf_in would raise it.

   The input network was retuned once, in two values. The gate-source MIM is now 6.8 um (0.095 pF, was 7.8 um), which gives back the gate-source total and the gain into M3, and Lg is 10.4 nH with Q 30 (was 11 nH), which centres the input on 2.44 GHz. Lg alone (9.8 nH) gave S11 -10.49 dB but S21 0.5 dB and the noise figure 0.2 dB worse than the schematic, and the MIM alone (5.8 um) gave 15.41 dB of gain into M3, 0.5 dB over the schematic's, which the low-gain IIP3 at ff_cold cannot spare.

   Sparam and noise benches at tt in ``signoff/lna_stage1.toml``, with ``lna_core`` as a schematic except in the last row. S21 is the high-gain S21 over the band, S11 the worst of the band, and g3 the gain from the incident wave to the gate of M3 at 2.44 GHz.

   ===============================================  ========  ===============  ============  ========
   Run                                              S11 (dB)  S21 (dB)         NF (dB)       g3 (dB)
   ===============================================  ========  ===============  ============  ========
   Schematic before, with wire loads, Lg 11 nH      -11.38    17.78 to 18.03   2.70 to 2.80  14.89
   Schematic, drawn fingers, no wire loads          -12.15    18.14 to 18.44   not run       15.29
   Extracted, before the retune                     -7.78     17.06 to 17.24   2.99 to 3.24  14.12
   Extracted, after the retune                      -10.35    17.89 to 18.10   2.67 to 2.78  14.97
   Schematic after the retune, no wire loads        -7.77     18.23 to 18.79   2.51 to 2.56  15.51
   Extracted after the retune, lna_core extracted   -10.36    18.04 to 18.27   2.72 to 2.84  14.73
   ===============================================  ========  ===============  ============  ========

   The tank node carries about 155 fF of extracted capacitance against the 10 fF estimate. Of it, 52 fF and 43 fF lie between the plates of the tank and coupling MIMs outside the device model (Magic adds about 4.3 % of every MIM's capacitance between its plates, as in ``lna_core``), and 36 fF couple drain1 to the tank across the strips of M2. R1 holds the stage-1 tank at a loaded Q of 1.4, and leaving these capacitors out moved S21 by under 0.1 dB, so the tank MIM stays. At the five corners (``signoff run signoff/lna_stage1.toml``, extracted) S11 is -11.34 dB (ff_cold) to -9.21 dB (ss_hot) and the noise figure 1.81 dB (ff_cold) to 3.59 dB (ss_hot). With both drawn blocks extracted the MB1 loop has 60.7 degrees of phase margin at tt (loops bench), against 65.3 degrees with the stage-1 schematic. One sparam run at tt takes 13.5 CPU seconds of simulation extracted against 11.7 s on the schematic, and one noise run 7.9 s against 6.8 s, each with about 3.5 s of extraction on top (8-core machine shared with another simulation job).

Unequal row pitch of the first DAC array
   The first drawing of ``lna_dac`` gave each row of the unit array a metal-2 track only for the nets of its own units, so the rows stood 8.3 to 9.9 um apart and a unit lay at another distance from the centre than its point-symmetric partner. The common centroid held in row and column numbers but not on the die. Every unit row now carries a track for each of the ten nets of the array, used or not, so the rows stand on one pitch of 12.3 um, and every group with an even number of units has its centroid exactly at the centre of the array (unit positions from the layout script).

DAC cascodes out of reach of their n-tap
   With the cascodes, the switches and the PMOS logic of ``lna_dac`` drawn in one row, the row's n-tap lies below fourteen gate tracks, 12.7 um under the devices, and Magic's full rules found 17 places of the 4 um cascode fingers more than 15 um from an n-tap (LU.3, ``signoff run signoff/lna_dac.toml --only drc,lvs,pex``). Each cascode now has an n-tap column on its left, as the cascode islands of ``lna_core`` have, and the block has no error in either deck.

DAC row judged on the schematics of the other blocks
   The first configuration of ``lna_dac`` gave its calibration bench all seven blocks, as the whole-circuit configuration does, with no layout for six of them. The row bias_dac_extracted then failed although its five values were met (0.67 to 1.63 %, ``signoff run signoff/lna_dac.toml``), because a row of an analog configuration must hold on the extracted netlists of every block that its bench holds. The bench now holds ``lna_dac`` alone, as the plain decks of the ``lna_core`` configuration hold the core alone, and the bench script keeps the include of every block that the sign-off netlist lacks and reads that block's currents by their schematic names. With all seven blocks in the netlist, as in the whole-circuit configuration, the decks are unchanged.

Trim search and supply steps re-parsing the netlist
   Two CI runs of the same design (a0a07df and a07a10e, fresh clones on the same machine) took 95.8 and 102.7 CPU minutes, the second over the 100 minutes allowed, with the calibration bench alone 15 % slower. The largest share that could be cut lay in the supply_rise bench (105 runs, 1601 CPU seconds). Each trial bit of the trim search was set with alterparam and reset, and each supply step of the bench likewise, and every reset parses the whole deck again with the kit's model libraries and the three extracted blocks. ``rusage`` in one tt run gave 3.4 to 3.6 s a reset against 0.6 to 1.0 s an operating point, with eight resets a run. The trim search now sets each trial bit on its source with alter and keeps every decided bit with alterparam for any later reset, and the supply_rise bench steps the three supplies and the logic levels by alter, so one reset remains at the start of the search. The tt run gives the same code and the same figures to five digits (supply_flat 0.70846 %) in 8.1 CPU seconds against 11.2 s, and sparam, noise, loops, model and code_margin give the same code and figures as in the CI run of a0a07df.

Gain changes collapsing vcas
   The gate buses of the common-gate segments switched between vss and vcas, and each carries a 1.06 pF MIM for the RF ground of its gates, about 1.2 pF with the gates. vcas was the replica node itself, fed by one 20 uA mirror unit and held by 2 pF. A change between gain 00 and 10 turns two buses on at once, and the charge they took from vcas pulled it from 1.22 to 1.39 V down to 0.81 to 0.89 V. The common-gate devices and the cascode of MB3 sit on vcas, so drain3 fell with it and M3 left saturation until the 20 uA unit had recharged the node. The gain_change bench (gain pins changed every 1.5 us in the order 00, 10, 00, 01, 00, code of the trim search held, the three drawn blocks extracted, commit 785337e) gave, for the changes between 00 and 10, a total supply current 16.1 % (ff_hot) to 26.7 % (ss_cold) from its settled value in a 10 ns mean, an M3 current down by 48 to 61 %, back within 1 % only 0.12 to 0.34 us after the change, and for the changes between 00 and 01 3.4 to 5.9 % and 11 to 17 %. No bench had changed the gain pins in a transient, because the sparam and noise benches take each gain step from its own operating point.

   vcas_ref is now the replica node, and a regulator drives vcas from it: an NMOS pair of regular threshold on a 40 uA tail with LVT PMOS loads, an LVT pass device from vdd (W 120 um, L 0.5 um) held at 60 uA by a bleed, and a 1 pF Miller MIM with 2 kohm in series, so the pass device can give the buses 0.8 mA with 0.95 V of gate drive at ss_cold. The steering drivers now ramp the buses. Their pull-ups are L 0.5 um (was 0.35 um), and the pull-downs W 0.42 um, L 8 um (was W 1 um, L 0.15 um), so that the bus of the device that turns on is up before its twin lets go.

   The first regulator (2 pF Miller MIM, 20 uA bleed, pass device W 40 um, L 0.35 um, drivers unchanged) cut the supply deviation at tt to 3.2 %, but M3 still lost 20 % and vcas fell by 0.18 V, and the loop had 31 degrees of phase margin (schematic). The loop was first cut at the pass gate, where the Miller MIM closes a second loop through the pair and the bench read a phase that rises with frequency, so the loops bench cuts it at the feedback input of the pair. With the drivers unchanged the falling bus let go 5 ns after the change while the rising one took 20 ns, so drain3 fell to 0.33 V with no device of segments B and C on. Pull-downs of L 4 um still left the two buses crossing near 0.85 V and M3 9 % low at ff_cold. A pass device at L 0.35 um needs only 0.14 V of gate drive for 46 uA at ff_hot, so the pair's output sat within 0.1 V of vdd, its load left saturation and vcas stood 68 mV above vcas_ref. At L 0.5 um it needs 0.27 V, and 0.68 V at ss_cold. The 2 pF Miller MIM slowed the pair's output after en, when the pair only wakes once vcas_ref passes about 0.8 V, and the replica then overshot by 25 % at ss_hot 0.4 us after en on the 0.1 us ramp (start_after_en bench, schematic), against 17 % before. 1 pF with 2 kohm in series, which puts the Miller zero in the left half-plane, and the tail at 40 uA (was 20 uA) keep the phase margin and give the pair's output its speed after en, and a four times wider start-up device and 0.13 pF instead of 0.5 pF on vcas_ref bring vcas up sooner.

   Gain_change bench after the change (CI run of commit a29184e, the three drawn blocks extracted), worst of the four changes, with the figures before the change in brackets:

   ========  ==================  ==============  =================  =====================
   Corner    Supply, 10 ns mean  M3, deepest     M3 within 1 %      vcas settled, lowest
   ========  ==================  ==============  =================  =====================
   tt        3.42 % (21.75 %)    0.9 % (56.8 %)  0 us (0.21 us)     1.327, 1.227 V
   ss_cold   3.44 % (26.67 %)    0.6 % (61.3 %)  0 us (0.31 us)     1.394, 1.318 V
   ss_hot    3.08 % (25.83 %)    0.1 % (61.4 %)  0.01 us (0.34 us)  1.377, 1.276 V
   ff_cold   2.83 % (16.28 %)    3.7 % (50.4 %)  0.03 us (0.13 us)  1.234, 1.147 V
   ff_hot    2.94 % (16.14 %)    1.3 % (49.7 %)  0.02 us (0.14 us)  1.247, 1.129 V
   ========  ==================  ==============  =================  =====================

   vcas lay 0.81 to 0.87 V at its lowest before. The regulator's loop has 51.5 (tt), 61.4 (ss_cold), 57.6 (ss_hot), 49.6 (ff_cold) and 52.9 degrees (ff_hot) of phase margin (loops bench, same run). With a -40 dBm tone at 2.44 GHz the gain is within 1 dB of its new value 22 to 114 ns after a change (``make gain-settle`` on commit a29184e, every corner). The main bench gives 18.12 dB of gain at tt (18.07 dB before).

   After en on the 0.1 us ramp with the code at mid-scale (start_after_en bench, ``make start-after-en``, the three drawn blocks extracted, no mismatch), vcas is within 1 % of its final value 0.44 to 0.48 us after en at ss_cold and ss_hot (1.11 and 1.01 us before, commit 785337e) and the replica 0.45 to 0.53 us (0.59 and 0.62 us). 0.4 us after en vcas is 3.4 to 4.5 % high (31 and 28 % low before) and the replica 7.8 % high at ss_cold (11.5 %) and 16.7 % at ss_hot (14.5 %). At ss_hot the replica's overshoot is higher and shorter than before, because the ib1 and bias3 outputs of the mirror now leave triode together, near 0.35 us after en, where before the bias3 output followed 0.15 us later, and 0.45 us after en the replica is 5.3 % high against 13 % before. On the schematic, which the earlier figures of this start-up used, every one of these figures is better than before. The codes and done times of the tied ramps without mismatch are those of before (``make tied-ramps`` on commit a29184e).

   The tail and bleed draw 100 uA, so the supply power at tt rose from 14.69 to 14.89 mW (main bench, CI run of a29184e), under the 16 mW of the specification. The added devices also shift the draws of the fixed mismatch seeds to other devices, so the 20 samples of the rows bias_early_* are other dice than before: the M3 branch at 1.98 V at ss_cold reached 6.32 % at mean plus 3 sigma before (mean 1.79 %, sigma 1.51 %, supply_rise bench on commit 785337e) and 5.47 % in the CI run of a29184e (mean 2.11 %, sigma 1.12 %). The change itself does not touch the M3 pair.
