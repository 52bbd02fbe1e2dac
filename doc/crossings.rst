Crossings
=========

The five corners of the specification pair slow devices with high resistance and capacitance and fast devices with low, and put the low supply with the slow devices alone. The crossings that the specification's ranges also allow are run once, outside CI, on the shortest bench of each block: the sparam and noise benches for the RF path, the model bench for the low-gain IIP3 that the gain of stage 1 spends, the startup bench for the reference and the calibration bench for the bias loop. The logic needs no crossing, because Icarus judges it whatever the analog corner.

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

   signoff sim crossings/lna.toml sparam noise startup calibration model --corner CORNER --samples 0 -j 2

and prints the table below with ``crossings/table.py`` from the runs under ``build/crossings``. The target exits with an error while any crossing misses a row, after every corner has run and the table is printed. Every row of the specification and of the project that these benches feed is judged at each crossing. The bias row with mismatch is left out (``--samples 0``), and the calibration bench runs its project rows without mismatch (0.1 us ramp, en tied to vdd, and the two clock phases).

Results
-------

The table was printed by ``crossings/table.py`` from one run of ``make crossings`` at every corner above, with ``lna_core`` extracted from its layout and the other blocks as schematics, on the design after stage 1 was rebalanced for the noise figure (see the design failures). Each cell is the worst value of the row at that corner, and a row that signoff did not find met says so.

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
     - 17.303 dB
     - 14.571 dB
     - 16.471 dB
     - 14.235 dB
     - 20.348 dB
     - 16.863 dB
   * - gain_step
     - at least 9, at most 15 dB
     - 12.451 dB
     - 11.884 dB
     - 12.34 dB
     - 12.204 dB
     - 12.418 dB
     - 12.406 dB
   * - nf_hg
     - at most 4.5 dB
     - 2.264 dB
     - 3.8219 dB
     - 2.4431 dB
     - 3.9693 dB
     - 1.7976 dB
     - 3.3265 dB
   * - nf_hg_stretch
     - at most 3.5 dB
     - 2.264 dB
     - 3.8219 dB, missed on the schematic (stretch)
     - 2.4431 dB
     - 3.9693 dB, missed on the schematic (stretch)
     - 1.7976 dB
     - 3.3265 dB
   * - s11
     - at most -7 dB
     - -11.154 dB
     - -9.6979 dB
     - -11.296 dB
     - -10.138 dB
     - -13.181 dB
     - -9.5317 dB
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
     - 0.2733 us
     - 0.3027 us
     - 0.2904 us
     - 0.3919 us
     - 0.2248 us
     - 0.4066 us
   * - iip3_lg
     - at least -15 dBm
     - -10.515 dBm
     - -10.531 dBm
     - -10.387 dBm
     - -10.689 dBm
     - -12.813 dBm
     - -10.347 dBm
   * - model_agreement
     - at most 1 dB
     - 0.017817 dB
     - 0.051012 dB
     - 0.054275 dB
     - 0.049616 dB
     - 0.013434 dB
     - 0.017436 dB
   * - bias_fast_ramp
     - at most 6 %
     - 1.162 %
     - 1.8488 %
     - 1.803 %
     - 0.8758 %
     - 0.4661 %
     - 1.6733 %
   * - bias_en_tied
     - at most 6 %
     - 1.1622 %
     - 1.8466 %
     - 1.8042 %
     - 0.8095 %
     - 0.466 %
     - 1.6667 %
   * - bias_clock_phase
     - at most 6 %
     - 1.1622 %
     - 1.8474 %
     - 1.804 %
     - 0.8099 %
     - 0.4684 %
     - 1.6692 %
   * - bias_clock_phase_release
     - at most 6 %
     - 1.1621 %
     - 1.8465 %
     - 1.8041 %
     - 0.8094 %
     - 0.4671 %
     - 1.6668 %

Every row of the specification and of the project that these benches feed is met at every crossing. The high-gain noise figure is highest at ss_hot_low_rc, 3.97 dB, where low resistance lowers the de-Q resistor of the L1 tank and the slow devices at 85 C give M1 its lowest gm. The de-Q resistor is n diffusion, whose spread over res corners is half that of res_high_po and whose resistance rises faster with temperature, so the gain from the input port to the gate of M3 stays between 13.65 dB (ff_hot_low_vdd) and 16.12 dB (ff_cold_high_rc) over the crossings. The stretch noise figure is missed at ff_hot_low_vdd (3.82 dB) and ss_hot_low_rc. The low-gain IIP3 of the model is lowest at ff_cold_high_rc, -12.81 dBm, where the gain into M3 is highest (see Open misses). The bias error without mismatch reaches 1.85% at ff_hot_low_vdd, against 1.07 to 1.60% at the corners of the specification.

En tied to vdd on every ramp
----------------------------

The calibration with en tied to vdd is a CI row on the 1 us ramp. On the 0.1 us and 100 us ramps it is run outside CI by ``make tied-ramps``, which runs the row ``bias_en_tied_ramps`` of ``crossings/lna.toml``::

   signoff sim crossings/lna.toml calibration_tied -j 2 --out build/tied_ramps

at the corners of the specification and at the crossings, and the row ``bias_en_tied_slow_samples`` with 10 mismatch samples on the 100 us ramp at ss_cold and ff_hot. One run on the 100 us ramp takes several CPU minutes, so ``JOBS`` sets how many run at once. The figures below come from one such run (``make tied-ramps JOBS=7``) with ``lna_core`` extracted from its layout and the other blocks as schematics, on the design with the redesigned power-on reset, the MB1 gate loop pulled up by a DAC unit copy and the rebalanced stage 1. The release and done times are taken from t_valid, the instant vdd crosses 1.62 V, and a negative time is before it. On the 100 us ramp the calibration ends before the supply is valid, and the bias is measured 2 us after t_valid as always.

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
     - 0.097 us
     - 1.751 us
     - 13
     - 1.61 %
   * - tt
     - 100 us
     - -5.184 us
     - -3.559 us
     - 14
     - 1.31 %
   * - ss_cold
     - 0.1 us
     - 0.122 us
     - 1.741 us
     - 18
     - 1.16 %
   * - ss_cold
     - 100 us
     - -6.217 us
     - -4.559 us
     - 19
     - 2.22 %
   * - ss_hot
     - 0.1 us
     - 0.151 us
     - 1.841 us
     - 17
     - 1.26 %
   * - ss_hot
     - 100 us
     - -6.357 us
     - -4.659 us
     - 17
     - 1.24 %
   * - ff_cold
     - 0.1 us
     - 0.062 us
     - 1.759 us
     - 9
     - 1.45 %
   * - ff_cold
     - 100 us
     - -4.799 us
     - -3.177 us
     - 10
     - 1.66 %
   * - ff_hot
     - 0.1 us
     - 0.086 us
     - 1.759 us
     - 8
     - 1.52 %
   * - ff_hot
     - 100 us
     - -4.510 us
     - -2.877 us
     - 8
     - 1.64 %
   * - ff_hot_low_vdd
     - 0.1 us
     - 0.136 us
     - 1.741 us
     - 8
     - 1.70 %
   * - ff_hot_low_vdd
     - 100 us
     - -5.554 us
     - -3.859 us
     - 8
     - 1.69 %
   * - ss_cold_low_rc
     - 0.1 us
     - 0.146 us
     - 1.841 us
     - 7
     - 2.33 %
   * - ss_cold_low_rc
     - 100 us
     - -6.220 us
     - -4.559 us
     - 7
     - 2.37 %
   * - ss_hot_low_rc
     - 0.1 us
     - 0.189 us
     - 1.841 us
     - 6
     - 1.50 %
   * - ss_hot_low_rc
     - 100 us
     - -6.122 us
     - -4.459 us
     - 6
     - 1.43 %
   * - ff_cold_high_rc
     - 0.1 us
     - 0.068 us
     - 1.759 us
     - 22
     - 0.47 %
   * - ff_cold_high_rc
     - 100 us
     - -4.826 us
     - -3.177 us
     - 22
     - 0.60 %
   * - ff_hot_high_rc
     - 0.1 us
     - 0.088 us
     - 1.759 us
     - 20
     - 3.23 %
   * - ff_hot_high_rc
     - 100 us
     - -4.742 us
     - -3.077 us
     - 20
     - 2.95 %

.. list-table:: 100 us ramp, en tied to vdd, mismatch samples
   :header-rows: 1

   * - Corner
     - Samples
     - Release
     - SAR code
     - Bias error
   * - ss_cold
     - 10
     - -7.17 to -5.48 us
     - 16 to 22
     - 0.91 to 3.03 %
   * - ff_hot
     - 10
     - -5.39 to -3.90 us
     - 7 to 10
     - 0.71 to 3.08 %

Every case holds 6 %. On the 100 us ramp the trim is made at the release voltage of the power-on reset, near 1.51 to 1.53 V, and the bias then moves as vdd rises to the corner's supply. The 100 us ramp reads the bias 2 us after t_valid, when vdd on the 1.98 V corners is only about 1.66 V, so the full rise to 1.98 V is judged by the row ``supply_rise`` of the design's configuration instead, with the code held. On the 0.1 us ramp done comes at most 1.84 us after t_valid (ss_hot_low_rc), which leaves 0.16 us of settling before the bias is measured.

Open misses
-----------

The misses of these runs stand in ``signoff/pending``, which CI prints, with their values and reasons, under keys with no colon: ``release_to_done`` (done 1.84 us after t_valid at ss_hot_low_rc, against 1.4 us), ``crossing_g3_gain_ff_cold_high_rc`` (16.12 dB into the gate of M3, against the 15.5 dB cap) and ``nf_hg_stretch``.
