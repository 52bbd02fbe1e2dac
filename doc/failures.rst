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
   Magic extracts each gate finger as its own device. The first layout drew every mirror unit in two fingers of 10 um, every cascode in 10 um fingers and every common-gate unit in 5 um fingers, and closed each mirror row with dummy transistors, so the extracted core held 658 kit devices (78 of them shorted mirror dummies) and 390 coupling capacitors against about 100 devices in the schematic. One sparam run at tt took 33 CPU seconds instead of 12, and one calibration run at tt 61 s, over its limit of 40 s. The core is now drawn with one 20 um finger a mirror unit (two units share a source strip, so each drain strip ends a diffusion), cascode fingers of 40 to 50 um, common-gate fingers of 12.5 um and the bias cascode of MB3 in 10 um fingers. Dummy poly lines tied to the row's tap close the rows and fill the gaps between diffusions in place of dummy transistors, and n-tap columns between the cascode islands keep every p-diffusion within the 15 um of the latch-up rule. The schematic carries the same finger counts. With the bias study's mirror (106 units, against 70 before), the extracted core holds 299 transistors (2 of them shorted dummies), 13 resistors, 8 MIMs and 432 coupling capacitors. At tt, one sparam run now takes 20.7 CPU seconds and one calibration run 35.7 s (schematic 9.7 s and 21.0 s). Of each, 6.5 s is the extraction of the core, which a sign-off run does once for all its benches, so the simulation itself takes 13.2 s and 28.2 s. The startup run on the 0.1 us ramp takes 195 s of simulation against 134 s on the schematic (410 s with the first layout), and the run on the 100 us ramp 8 s against 5 s. Both runs of the extracted core start at 0.337 us at tt, as the schematic does.

Calibration bench blind to stage 2 on the extracted core
   The calibration bench read the drain currents of M3 and MB3 by their instance names, which the extracted core does not keep, so its runs stopped with an unknown vector once lna_core was simulated from its layout. The bench now sums the drain currents of the extracted devices that share the gate, the model and the drain and source nets of each schematic device, and stops unless their widths add up to the schematic width within 1 %. With the drawn core, row bias_fast_ramp is met at every corner, worst 1.61 % at tt (calibration bench, extracted core, no mismatch).

Reference follower loop short of phase margin
   The first loops run put the phase margin of the CTAT follower loop in ``lna_ref`` at 43.1 degrees at tt, with the loop gain crossing one near 35 MHz, where the second pole at the follower's source already adds about 45 degrees. The compensation MIM on the follower gate was raised from 200 fF to 1 pF, which moves the crossing near 7 MHz. The loops bench now gives 72.8 to 79.8 degrees over the five corners, and the reference still starts within 0.40 us of t_valid on the 0.1 us ramp (startup bench, worst at ss_hot).
