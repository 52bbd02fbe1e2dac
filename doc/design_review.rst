Design review
=============

The plan was reviewed by reading only, before any design work, and again in a second round. Each finding below is a failing case that a reviewer worked by hand. The table gives the fix that the design carries and the run that shows it, or the part that will show it and is still listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The reference was switched by en, so the SAR decided bit 4 against a reference that had not settled, and ended several percent high.
     - serious
     - ``lna_ref`` runs from vdd whatever en is. Two wait cycles follow the synchroniser, so the first trial is set 0.4 us after en rises.
     - Row ``bias`` (calibration bench, 1 us ramp) and project row ``bias_fast_ramp`` (0.1 us ramp, tt). The calibration bench prints ``sar_code``, and the sparam bench prints the trim-search ``code`` of the same corner.
   * - R2
     - The latch fired on the edge that registered its decision, so the SAR stored the previous comparison.
     - serious
     - Two clock cycles a bit. The trial is set on a rising edge, the latch fires on the falling edge 150 ns later, and the decision is registered on the next rising edge.
     - Logic testbench ``tests/logic`` with a comparator model that has a clock-to-output delay. With no mismatch and the 0.1 us ramp, the SAR code of the calibration bench equals the trim-search code of the sparam bench at every corner (README, results).
   * - R3
     - The stage-1 gain was not tied to a node, so a model taking its gain from the pad would be 10.6 dB off.
     - serious
     - Every gain is referred to the incident wave at the 50 ohm port.
     - The sparam bench prints ``g3_gain_db``, the gain from the incident wave to the gate of M3, and the model bench fits its stage-1 gain to the same node from a port run. Row ``model_agreement``.
   * - R4
     - The bias row held only the mirror outputs, so the M1 and M3 currents kept an uncalibrated spread.
     - serious
     - ``bias_error_pct`` is the worst of the two mirror outputs and the M1 and M3 drain currents. Bias devices are 1:5 of their RF devices.
     - Row ``bias``. The calibration bench prints each of the four errors.
   * - R5
     - Valid supply was taken as the end of the ramp.
     - serious
     - t_valid is the 1.62 V crossing of vdd, and en rises there.
     - Every bench that ramps the supply times its figures from that crossing (``benches/supply.inc``, ``benches/startup.sp``).
   * - R6
     - One vdd carried the dump current and both tank returns.
     - serious
     - Separate vdd1 and vdd2 pads for the tank returns with their own decoupling, and a dump node fed from vdd through a kit resistor and held by its own MIM.
     - Every RF bench uses ``benches/board.inc``, which has a 1 nH bond on each supply. Rows ``gain_step``, ``s21_hg`` and ``stability``.
   * - R7
     - The linearity budget had no M1 term.
     - serious
     - An M1 term is budgeted and the stage-1 gain is capped.
     - Row ``iip3_lg``. The model bench prints the M1 and M3 terms and their sum at every corner, and ``make two-tone`` checks the sum at tt against a two-tone transient.
   * - R8
     - Steering pull-ups with their gate at vss could not pass vcas at ss and -40 C.
     - serious
     - pfet_01v8_lvt pull-ups with the well at vcas, and a MIM of at least 1 pF on each segment gate bus.
     - Rows ``s21_hg`` and ``stability`` at ss_cold. The operating point of the pull-ups at tt is listed in the README.
   * - R9
     - The preamp's standard-threshold PMOS pair had no tail headroom at ss and -40 C.
     - serious
     - pfet_01v8_lvt input pair.
     - Row ``bias`` at ss_cold. The preamp operating point at tt is listed in the README.
   * - R10
     - The sense drop at ff_cold was below the stated range.
     - minor
     - The range is 0.24 to 0.36 V and the comparator offset is budgeted at the lowest drop.
     - Row ``bias`` at ff_cold.

Second review
-------------

A second review of the plan, also by reading only, raised five cases. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The S21 row judges schematics, so the extracted second stage is never held to 12 dB. About 100 fF more on the L2 tank at the high-cap corner could cost 4 dB.
     - serious
     - S21 at every corner is to be run with the extracted ``lna_core`` in place of its schematic.
     - Row ``s21_hg_extracted`` of ``signoff/lna_core.toml`` at every corner, and every row of ``signoff/lna.toml``, which simulates the core extracted from its layout.
   * - S2
     - With en tied to vdd, the logic is never reset at power-up and may never calibrate.
     - serious
     - A power-on reset combined with en, and a calibration run with en tied to vdd.
     - ``lna_por`` holds the logic in reset until the supply and the reference are good. Project row ``bias_en_tied`` (calibration with en tied to vdd, 1 us ramp, every corner), and the 0.1 us and 100 us ramps run once outside CI (``make tied-ramps``, recorded in ``doc/crossings.rst``).
   * - S3
     - On a 0.1 us ramp the SAR could trim against an unsettled reference.
     - serious
     - The reference settles to 0.3% within 0.45 us of t_valid on a 0.1 us ramp in the block runs. The decisive settling was that of the mirror after en, so the logic waits five cycles before the first decision (see the design failures).
     - Project row ``bias_fast_ramp``, calibration bench with the 0.1 us ramp at every corner.
   * - S4
     - A PTAT reference on the same resistor type spans about 2.3 to 1 with mismatch, beyond the DAC's 2.29 to 1.
     - serious
     - Held in simulation. The pure PTAT spanned 2.08 to 1 before mismatch. ``lna_ref`` is now temperature-compensated (PTAT plus CTAT) and spans 1.64 to 1 with mismatch.
     - Block runs of ``lna_ref`` over process, resistor corners, -40 to 85 C and 1.62 to 1.98 V, with eight mismatch samples at three corners. No row of its own yet.
   * - S5
     - The bias budget misses 6% at 3 sigma and only passes through the small sample count of the row.
     - serious
     - The bias pairs are degenerated at DC and the replica has eight units (finding R11 and R12 below). The sigma of each pair is now 0.8 to 1.1 %.
     - Row ``bias``, 50 samples, all within 6 % on the schematic. The pairs bench (``make pairs``) prints the sigma of each term.

The MB1 bias of the plan, a diode with its cascode gate at vdd, did not survive the corners (see the design failures). It was replaced by a small loop around MB1 and its cascode, which the review of the first cut below covers.

Review of the first cut
-----------------------

The first cut as built was reviewed by reading its circuits and the results of its first full run, and the 50 samples of its bias row were read branch by branch. Each finding was checked against that run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - M1 against MB1 had a sigma of 3.1 % (3.9 % at ff_cold) and M3 against MB3 1.4 %, against 1 % in the budget. The first sample was 4.7 to 6.9 % off at every corner.
     - serious
     - Runs with the mismatch of one device at a time switched off put the M1 pair on MB1's threshold (4.1 %) and M1's (1.4 %), with M1 at gm/Id 8.6 to 9.5 at ff_cold. No bias-device size reaches 1 % a pair at L 0.15 um, so both pairs are degenerated at DC (60 ohm under M1, 45 ohm under M3, bypassed by 40 pF MIMs), and MB3 runs at 1:2.5. The pair sigmas are now 0.8 to 1.1 %.
     - Row ``bias`` (10 samples at every corner). The pairs bench (``make pairs``, outside CI) prints the gm/Id of M1 and the sigma of each pair.
   * - R12
     - The calibration loop left a common error with a sigma of 1.0 to 1.6 % on both mirror outputs (sample 6 at -3.7 % at ff_cold).
     - serious
     - The one-unit replica gave 1.1 % of the 1.3 %. It now has eight units, sensed by eight copies of the reference resistor, and the common error is 0.54 to 0.68 %.
     - Row ``bias``. The pairs bench prints the common part.
   * - R13
     - A power-on reset that waits for the reference could not meet 2 us, and one made from the reference collapses with it on a slow ramp.
     - serious
     - ``lna_por`` compares a divided supply with a vertical PNP comparison, with hysteresis, and needs no reference to hold the logic in reset. It combines only a reference-good flag, and en reaches the logic by its own pin. Release to done is still 17 clock edges, because the five wait cycles are kept (R19).
     - Project rows ``por_rise_high``, ``por_rise_low``, ``por_fall_high``, ``por_hysteresis``, ``por_held_1v0`` and ``por_held_1v3`` (por bench, 10 samples at every corner) and ``bias_en_tied`` at every corner. The 0.1 us and 100 us ramps with en tied are run outside CI (``make tied-ramps``).
   * - R14
     - The benches never put en just after a rising clock edge, which delays done by up to about 80 ns.
     - minor
     - None needed. The calibration bench places the clock against en by a parameter.
     - Project rows ``bias_clock_phase`` (en 2 ns after a rising edge, ss_cold and ff_hot) and ``bias_clock_phase_release`` (the reset released 2 ns after a rising edge, ss_cold).
   * - R15
     - Extraction adds capacitance on the output tank, which is mostly the drains of the common-gate devices inside the core, and was estimated to cost about 1.8 dB of S21.
     - serious
     - ``lna_core`` is drawn by ``layout/lna_core.py`` and extracted. In the first drawing the extracted out node carried about 43 fF, mostly to drain3, and coupled to g3 by under 1 fF, so S21 rose rather than fell and the tank peak moved down. The tank MIM was retuned once, to 6.8 x 6.8 um, and the redrawn core keeps the peak at 2.44 GHz at tt.
     - Row ``s21_hg_extracted`` of ``signoff/lna_core.toml`` and every row of ``signoff/lna.toml`` on the extracted core.

The review also checked the phase margin of the MB1 gate loop by hand (about 85 degrees). The loops bench measures it, and the reference's follower loop, at every corner (row ``loop_stability``). The follower loop had 43 degrees at first, and its compensation was raised (see the design failures).

The third attempt at the bias row and the drawn core changed the plan in these places, which have not been reviewed yet: M1, MB1, M3 and MB3 sit on res_high_po degeneration bypassed by 40 pF MIMs, MB3 runs at 1:2.5 from a 50-unit output of the mirror (the bias row holds it at 50 x iref), the replica has eight units sensed by eight copies of the reference resistor, the PMOS diode of the mirror has twelve units, vcas sits at 1.24 V at tt, and the supply power at tt is 14.7 mW.

Review of the model, flow and datasheet landing
-----------------------------------------------

The landing of the model, the flow and the datasheet was reviewed by reading its netlists, the calibration waveform at tt, the plots, the pending list, the design failures, the crossings and a whole CI run. The plan was then read again for failures between its parts (R22 to R26).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R16
     - The reset's comparator inputs moved only 70 mV a volt of supply, so its release had a mismatch sigma of 45 mV at ss_cold (1.476 to 1.598 V in 10 samples), and in sample 4 at ss_cold and at ss_hot the bias row never calibrated.
     - serious
     - ``lna_por`` now compares 2 against 48 PNPs at a 4:1 current ratio (ut ln 96) from a stiffer divider, so its inputs move about 120 mV a volt, with a weak-inversion NMOS pair and LVT PMOS loads. Switching the mismatch of one device at a time showed that the old LVT PMOS pair and NMOS loads gave 37 and 42 mV. The release sigma is now 5.7 to 7.0 mV, its mean less 5 sigma 1.487 V or more against the 1.48 V at which the trim is still correct at ss_cold and ss_hot, its mean plus 5 sigma 1.567 V or less, and the fall point's mean plus 5 sigma 1.491 V or less. Below its working range the comparator output cannot rise, so ramps that stop at 1.0 or 1.3 V hold the logic in reset.
     - Project rows ``por_rise_high``, ``por_rise_low``, ``por_rise_sigma``, ``por_fall_high``, ``por_fall_sigma``, ``por_hysteresis``, ``por_held_1v0`` and ``por_held_1v3`` (10 samples at every corner), and row ``bias`` (50 samples).
   * - R17
     - With en tied on a slow ramp the trim is made near the release voltage, and the trimmed bias then followed the supply (3.97 % at ff_hot with high res and cap on the 100 us ramp).
     - serious
     - The MB1 gate loop was pulled up by 40 kohm from vdd, so ib1 sat 0.38 V under vdd at ff_hot with high res and cap and its output followed the supply. The pull-up is now a PMOS copy of the DAC unit current. The rest of the shift comes from the drawn core (the bias3 and vcas outputs leave their cascodes no headroom below about 1.65 V, and pcasc follows vdd) and from the reference's output sink, whose changes slowed its start-up and were withdrawn. Not closed (see the design failures).
     - Project rows ``supply_flat`` and ``bias_early_*`` (R27), which replaced the row ``supply_rise``. ``make tied-ramps`` with 10 samples at ss_cold and ff_hot on the 100 us ramp.
   * - R18
     - The noise figure had no margin: 4.07 dB at ff_hot and 4.55 dB at the crossing ss_hot with low res and cap, where stage 2 gave most of F - 1.
     - serious
     - M1 is 90 um wide at the same current (gm/Id 7.8 at tt), the de-Q resistor is n diffusion (72 ohm), whose smaller corner spread and larger temperature coefficient raise the stage-1 gain where it was lowest, Ls is 0.75 nH and the bypass of M1's degeneration is 60 pF. The noise figure is 4.2 dB or less at every corner and crossing.
     - Rows ``nf_hg`` and ``nf_hg_stretch``; ``make crossings``.
   * - R19
     - The five wait cycles left 0.16 us of settling inside the 2 us at ss_hot with low res and cap.
     - minor
     - Not removed. The overshoot came from the one-unit vcas output charging about 5 pF and from the MB1 loop's slow pull-up, which left the bias3 and ib1 outputs in triode after en. The MB1 loop now has a start-up kick and settles within 0.3 us of the later of en and rst_n, and the part that remains is the vcas output of the drawn core (see the design failures, first SAR decisions still taken during the replica overshoot).
     - ``release_to_done`` in ``signoff/pending``; rows ``bias_fast_ramp`` and ``bias_en_tied``.
   * - R20
     - Three measured misses of runs outside CI were kept in the document Crossings, and a later product was listed as pending.
     - serious
     - Every measured miss, in CI or outside it, stands in ``signoff/pending``, under a key with no colon where no configuration judges it. The 5 GHz band is named in the README as a later product.
     - ``.ci/run`` prints ``signoff/pending``.
   * - R21
     - ``make`` on a fresh clone stopped because the main target did not build the layout.
     - serious
     - Every simulating target builds the layout and the logic, and ``.ci/run`` runs ``make`` before ``make test``.
     - ``.ci/run`` on a fresh clone.
   * - R22
     - The drift of R17 was never seen at 1.98 V, and with it the budget gave 3.6 % systematic and 3.4 % random at 3 sigma, over 6 %.
     - serious
     - The rise is judged at 1.98 V with the code held. The budget with measured terms is in the datasheet (section Calibration) and does not close at 3 sigma (see the design failures).
     - Project rows ``supply_flat`` and ``bias_early_*``; ``make pairs``.
   * - R23
     - Raising the stage-1 gain everywhere for the noise figure spends the low-gain IIP3 at the cold and high-capacitance corners.
     - serious
     - The stage-1 gain rises where it was lowest, through the temperature coefficient and corner spread of the n-diffusion de-Q resistor. The gain into M3 stays between 13.6 and 16.25 dB over the corners and crossings, 16.25 dB at the crossing ff_cold with high res and cap (listed in ``signoff/pending``). The model's low-gain IIP3 is -12.86 dBm or more at every corner and crossing (``make crossings`` and the CI run of a29184e, the three drawn blocks extracted).
     - Rows ``iip3_lg`` and ``nf_hg``; ``make crossings``, which runs the model bench too.
   * - R24
     - A fixed 11 nH Lg cannot match 300 fF of pad capacitance.
     - serious
     - Lg is the board's matching part. The datasheet tabulates the Lg that centres the match at tt for 100 to 300 fF (11.8 to 7.7 nH) with S11, S21 and the noise figure at tt, ss_cold and ff_hot. Up to 200 fF every case meets -7 dB; at 300 fF S11 is -5.32 to -5.74 dB, because the pad leaves about 12 ohm of real part that a series coil cannot raise, and that case stands in ``signoff/pending``.
     - ``make pad-range`` on commit a29184e, with the three drawn blocks extracted.
   * - R25
     - The slowest release to done is with en tied, where en is never low, and the clock-phase release row took its offset from the old reset.
     - serious
     - Release to done is timed from the later of rst_n and en. The new reset releases about 12 ns after a valid supply at ss_cold on the 1 us ramp, so the row puts the rising clock edge 2 ns before it (en_phase -10 ns).
     - Rows ``bias_en_tied`` and ``bias_clock_phase_release``; ``make tied-ramps``.
   * - R26
     - A standby that keeps the trim is impossible while ``lna_por`` folds en into rst_n.
     - serious
     - ``lna_por`` no longer takes en, and en reaches ``lna_ctrl`` by its own pin. The standby mode itself, which keeps the code while en is low, is built with the drawn blocks.
     - Logic testbench and reset test (rows ``logic_bench``, ``logic_reset``).

Review of the reset redesign
----------------------------

The reset redesign and the noise rebalance were reviewed by reading the netlists of the core's bias section, ``lna_stage1``, ``lna_por`` and the supply-rise bench, the calibration waveform, the design failures, the pending list and a whole CI run. The changed plan was then read for failures between its parts.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R27
     - The supply-rise row read the shift from a trim at 1.49 V, where the supply is not valid and the mirror outputs sat in triode, so most of its 5.28 % was their recovery, and no row saw a mismatched die trimmed early and then run at 1.98 V.
     - serious
     - The trim is still made at 1.49 V, the lowest release voltage of the reset, but the bias is judged only at valid supplies with that code held. The old row is withdrawn.
     - Project rows ``supply_flat`` (worst branch from 1.62 to 1.98 V, no mismatch) and ``bias_early_*`` (each branch's signed error at 1.62 and at 1.98 V, 20 samples a corner), supply_rise bench, every corner.
   * - R28
     - VGS of MB3 is about 1.04 V at ss, so bias3 (1.15 V) and the vcas replica (about 1.3 V) left the PMOS unit and cascode of their outputs 0.19 to 0.34 V at 1.49 V, and the same node held the M3 pair's degeneration at 45 ohm.
     - serious
     - 49 cascoded units now feed ``cascode3``, the drain of MB3's cascode, which sits 0.55 V or more under vdd at 1.49 V at every corner. The 50th unit is uncascoded and feeds bias3 through 18.5 kohm to cascode3, so MB3's gate sits about 0.4 V above the cascode drain. The vcas unit is uncascoded into a replica at the current density of the common-gate devices. M3 and MB3 sit on 80 and 200 ohm, and the bypass is 152 pF, which keeps the source impedance at 20 MHz at 43 ohm. The M3 pair's sigma fell from 1.3 % to 0.8 %. The uncascoded vcas and shift units sit 0.17 to 0.36 V under vdd at 1.49 V, vcas itself is 1.32 to 1.39 V against the 1.05 to 1.15 V of the plan, and pcasc still follows vdd. The reference and DAC alone move 0.25 to 0.46 % from 1.62 to 1.98 V, so ``supply_flat`` is still missed (see the design failures).
     - ``supply_flat`` and ``bias_early_*``, listed in ``signoff/pending`` where missed; the supply_rise bench prints the drop under vdd of each PMOS-fed node; ``make pairs``.
   * - R29
     - The 10-sample row on the worst of four absolute errors passed at mean plus 3 sigma although the M3 branch alone was 7.3 % at 3 sigma.
     - serious
     - Branch by branch and signed, a min and a max against mean plus and minus 3 sigma of 20 DC-trim samples a corner. The DC search leaves out the comparator's offset, which the transient row ``bias`` holds sample by sample.
     - Project rows ``bias_early_*``.
   * - R30
     - Two wait cycles put the bit-4 decision 0.45 to 0.55 us after the release, while the replica may still overshoot, and the only MB1 speed-up shown followed vdd.
     - serious
     - The MB1 loop's pull-ups are copies of the DAC unit current with their switches in the drains, its drop is a standard PMOS less an LVT follower (0.54 to 0.69 V at every corner and crossing), a start-up kick charges bias1 after en, and en low turns stage 1 and its loop off. With two wait cycles the code at ss_hot still ends one low, so the five cycles stay.
     - Row ``bias_code_margin`` (ss_cold and ss_hot, 0.1 and 1 us ramps); loops bench (``loop_stability``).
   * - R31
     - With two wait cycles done rises on the thirteenth rising edge after the release, so the 1.4 us target passed or failed by a nanosecond with the clock 2 ns before the release.
     - serious
     - The bound is 1.45 us from the later of rst_n and en. Five cycles stay, so done still rises up to 1.84 us after t_valid.
     - ``release_to_done`` in ``signoff/pending``; ``make tied-ramps``.
   * - R32
     - The calibration bench took 105 of the 152 simulated minutes of a CI run on a slower machine.
     - serious
     - The 1 nH bonds ring against the on-chip decoupling after each ramp corner and logic edge, and the trapezoidal rule kept the step near 0.08 ns there, while the print step of 1 ns capped it everywhere else. Gear integration, a 10 ns maximum step and KLU halve the CPU time of one run with the same codes and every bias error within 0.003 percentage points.
     - Calibration bench, before and after on one machine (design failures); the README's table of CPU time by bench from the CI run.

Two minor findings were also raised. The plan gave the stage-2 mirror output as 25 x iref where the core carries 50 units, and the calibration bench has always held it at 50 x iref. More degeneration under M3 would raise the source impedance at the 20 MHz tone spacing unless the bypass grew with it, which R28's 152 pF does.


Found by simulation
-------------------

This finding came from a transient of the whole circuit that changes the gain pins, not from a reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R33
     - A gain change from 00 to 10 charged two gate buses from vcas, which 2 pF and one 20 uA unit held, so vcas fell 0.5 V.
     - serious
     - A regulator now drives vcas, and the pull-downs lag the pull-ups.
     - Row ``gain_change_supply``.
