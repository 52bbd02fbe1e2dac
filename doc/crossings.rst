Crossings
=========

The five corners of the specification pair slow devices with high resistance and capacitance and fast devices with low, and put the low supply with the slow devices alone. The crossings that the specification's ranges also allow are run once, outside CI, on the shortest bench of each block: the sparam and noise benches for the RF path, the startup bench for the reference and the calibration bench for the bias loop. The logic needs no crossing, because Icarus judges it whatever the analog corner.

Corners
-------

Each crossing is a corner of its own in ``crossings/lna.toml``, which includes the configuration of the design and adds the corners below. ``signoff sim`` builds the model header of a corner from its process, res and cap keys separately (``parameters_fet_ss.spice`` with ``parameters_res_low.spice``, ``parameters_cap_low.spice`` and ``rescap/res_low__cap_low.spice`` of the kit's combined library), so the passives can move against the transistors. Slow and cold is the ss_cold corner of the specification, repeated here so that the table is complete.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - res, cap
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_hot_low_rc
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_cold_high_rc
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_high_rc
     - ff
     - 1.98 V
     - 85 C
     - high

``make crossings`` runs ``crossings/run.sh``, which calls, for each corner above::

   signoff sim crossings/lna.toml sparam noise startup calibration --corner CORNER --samples 0 -j 2

and prints the table below with ``crossings/table.py`` from the runs under ``build/crossings``. The target exits with an error while any crossing misses a row, after every corner has run and the table is printed. Every row of the specification and of the project that these benches feed is judged at each crossing. The bias row with mismatch is left out (``--samples 0``), and the calibration bench runs its project rows without mismatch (0.1 us ramp, en tied to vdd, and the two clock phases).

Results
-------

The table was printed by ``crossings/table.py`` from one run of ``crossings/run.sh`` at every corner above (the six corners split over three parallel invocations with ``CROSSING_CORNERS``), with ``lna_core`` extracted from its layout and the other blocks as schematics, on the design after the third attempt at the bias row. Each cell is the worst value of the row at that corner, and a row that signoff did not find met says so.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low_vdd
     - ss_cold_low_rc
     - ss_hot_low_rc
     - ff_cold_high_rc
     - ff_hot_high_rc
   * - s21_hg
     - at least 12 dB
     - 17.801 dB
     - 13.597 dB
     - 16.33 dB
     - 13.109 dB
     - 20.859 dB
     - 16.541 dB
   * - gain_step
     - at least 9, at most 15 dB
     - 12.448 dB
     - 11.885 dB
     - 12.341 dB
     - 12.205 dB
     - 12.414 dB
     - 12.404 dB
   * - nf_hg
     - at most 4.5 dB
     - 2.3143 dB
     - 4.32 dB
     - 2.5936 dB
     - 4.5527 dB, missed on the schematic
     - 1.8612 dB
     - 3.6066 dB
   * - nf_hg_stretch
     - at most 3.5 dB
     - 2.3143 dB
     - 4.32 dB, missed on the schematic (stretch)
     - 2.5936 dB
     - 4.5527 dB, missed on the schematic (stretch)
     - 1.8612 dB
     - 3.6066 dB, missed on the schematic (stretch)
   * - s11
     - at most -7 dB
     - -12.724 dB
     - -8.7883 dB
     - -9.681 dB
     - -8.8873 dB
     - -15.576 dB
     - -10.93 dB
   * - stability
     - at least 1
     - 1.1254
     - 1.1163
     - 1.1046
     - 1.1171
     - 1.124
     - 1.1178
   * - startup
     - at most 1 us
     - 0.2735 us
     - 0.3029 us
     - 0.2905 us
     - 0.3924 us
     - 0.2246 us
     - 0.4061 us
   * - bias_fast_ramp
     - at most 6 %
     - 1.1621 %
     - 2.1386 %
     - 1.6685 %
     - 0.8183 %
     - 0.4663 %
     - 1.8544 %
   * - bias_en_tied
     - at most 6 %
     - 1.1622 %
     - 2.135 %
     - 1.6696 %
     - 0.752 %
     - 0.4661 %
     - 1.8453 %
   * - bias_clock_phase
     - at most 6 %
     - 1.1622 %
     - 2.1364 %
     - 1.6694 %
     - 0.7522 %
     - 0.4678 %
     - 1.849 %
   * - bias_clock_phase_release
     - at most 6 %
     - 1.1622 %
     - 2.1349 %
     - 1.6695 %
     - 0.752 %
     - 0.4667 %
     - 1.8454 %

Only one row of the specification is missed. At ss_hot_low_rc the high-gain noise figure is 4.50 to 4.55 dB across the band, against 4.5 dB. Low resistance lowers the de-Q resistor of the L1 tank, low capacitance moves the tank up by about 5.5%, and the slow devices at 85 C give M1 its lowest gm, so the gain from the input port to the gate of M3 falls to 12.85 dB (13 to 15.5 dB in the budget) and stage 2 adds more of its noise. The high-gain S21 there is 13.11 dB, 1.1 dB above its limit. This case is not mended, because it needs a new balance of the stage-1 gain, the de-Q resistor and the tank (see Open misses). The stretch noise figure is missed at ff_hot_low_vdd, ss_hot_low_rc and ff_hot_high_rc. The bias error without mismatch reaches 2.14% at ff_hot_low_vdd, against at most 1.61% at the corners of the specification.

En tied to vdd on every ramp
----------------------------

The calibration with en tied to vdd is a CI row on the 1 us ramp. On the 0.1 us and 100 us ramps it is run outside CI by ``make tied-ramps``, which runs the row ``bias_en_tied_ramps`` of ``crossings/lna.toml``::

   signoff sim crossings/lna.toml calibration_tied -j 2 --out build/tied_ramps

at the corners of the specification and at the crossings. One run on the 100 us ramp takes several CPU minutes. The figures below come from one such run (with ``-j 8``) with ``lna_core`` extracted from its layout and the other blocks as schematics, on the design after the third attempt at the bias row. The release and done times are taken from t_valid, the instant vdd crosses 1.62 V, and a negative time is before it. On the 100 us ramp the calibration ends before the supply is valid, and the bias is measured 2 us after t_valid as always.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp
     - Release
     - done
     - SAR code
     - Bias error
   * - tt
     - 0.1 us
     - 0.087 us
     - 1.751 us
     - 13
     - 1.61 %
   * - tt
     - 100 us
     - -6.11 us
     - -4.46 us
     - 14
     - 1.16 %
   * - ss_cold
     - 0.1 us
     - 0.103 us
     - 1.741 us
     - 18
     - 1.16 %
   * - ss_cold
     - 100 us
     - -4.99 us
     - -3.36 us
     - 19
     - 1.94 %
   * - ss_hot
     - 0.1 us
     - 0.135 us
     - 1.741 us
     - 17
     - 1.23 %
   * - ss_hot
     - 100 us
     - -7.47 us
     - -5.86 us
     - 17
     - 1.24 %
   * - ff_cold
     - 0.1 us
     - 0.057 us
     - 1.659 us
     - 9
     - 1.38 %
   * - ff_cold
     - 100 us
     - -5.07 us
     - -3.38 us
     - 10
     - 1.66 %
   * - ff_hot
     - 0.1 us
     - 0.078 us
     - 1.759 us
     - 8
     - 1.11 %
   * - ff_hot
     - 100 us
     - -6.15 us
     - -4.48 us
     - 8
     - 1.89 %
   * - ff_hot_low_vdd
     - 0.1 us
     - 0.120 us
     - 1.741 us
     - 8
     - 2.14 %
   * - ff_hot_low_vdd
     - 100 us
     - -7.53 us
     - -5.86 us
     - 8
     - 2.13 %
   * - ss_cold_low_rc
     - 0.1 us
     - 0.136 us
     - 1.741 us
     - 7
     - 1.67 %
   * - ss_cold_low_rc
     - 100 us
     - -4.94 us
     - -3.26 us
     - 7
     - 1.67 %
   * - ss_hot_low_rc
     - 0.1 us
     - 0.168 us
     - 1.841 us
     - 6
     - 0.82 %
   * - ss_hot_low_rc
     - 100 us
     - -7.45 us
     - -5.76 us
     - 6
     - 0.75 %
   * - ff_cold_high_rc
     - 0.1 us
     - 0.049 us
     - 1.659 us
     - 22
     - 0.47 %
   * - ff_cold_high_rc
     - 100 us
     - -5.09 us
     - -3.48 us
     - 22
     - 0.59 %
   * - ff_hot_high_rc
     - 0.1 us
     - 0.065 us
     - 1.759 us
     - 20
     - 1.85 %
   * - ff_hot_high_rc
     - 100 us
     - -6.24 us
     - -4.58 us
     - 20
     - 3.97 %

Every case holds 6%. On the 100 us ramp the trim is made near 1.50 V, and the bias then moves as vdd rises to the corner's supply. At ff_hot_high_rc the error grows from 1.85% (0.1 us ramp) to 3.97%, and at ss_cold from 1.16% to 1.94%, against the 0.3% that the budget allows for the supply rise (see Open misses). On the 0.1 us ramp done comes at most 1.84 us after t_valid (ss_hot_low_rc), which leaves 0.16 us of settling before the bias is measured.

Open misses
-----------

The runs of this document are outside CI, so their misses are recorded here and in the datasheet rather than in the pending list of the sign-off, which holds what CI judges.

.. list-table::
   :header-rows: 1

   * - Case
     - Value
     - Limit or budget
     - Reason, and what is not built
   * - High-gain noise figure at ss_hot_low_rc
     - 4.553 dB (S21 13.11 dB)
     - 4.5 dB, the specification's
     - The de-Q resistor and the tank capacitance are both low, so the gain to the gate of M3 falls to 12.85 dB. A new balance of the stage-1 gain, the de-Q resistor and the tank is not built.
   * - Bias error after the supply rises, en tied to vdd, 100 us ramp, ff_hot_high_rc
     - 3.97 % (1.85 % on the 0.1 us ramp), no mismatch
     - 0.3 % of the bias budget for the supply rise, inside the 6 % of the row
     - The trim is made near 1.50 V and vdd then rises to 1.98 V. The row holds without mismatch, but with mismatch it is not shown.
   * - Release to done, en tied to vdd, 0.1 us ramp, ss_hot_low_rc
     - 1.84 us after t_valid (17 clock edges from the release)
     - 1.6 to 1.7 us in the document LNA architecture (section Operation), inside the 2 us of the bias row
     - The five wait cycles that cover the overshoot of the mirror and of MB1 after en are kept, which leaves 0.16 us of settling. Holding bias1 and the gate of M1 near their operating point while en is low, then cutting the wait, is not built.
