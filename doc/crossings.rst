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

The table was printed by ``crossings/table.py`` from one run of ``make crossings`` at every corner above, on commit a29184e (the design of the CI run named in the README), with ``lna_stage1``, ``lna_core`` and ``lna_dac`` extracted from their layouts and the other blocks as schematics. The corners were run three at a time with ``CROSSING_CORNERS``, and the table was printed once over all of them. Each cell is the worst value of the row at that corner, and a row that signoff did not find met says so.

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
     - 16.919 dB
     - 15.088 dB
     - 16.382 dB
     - 14.618 dB
     - 20.379 dB
     - 17.047 dB
   * - gain_step
     - at least 9, at most 15 dB
     - 12.42 dB
     - 12.116 dB
     - 12.331 dB
     - 12.235 dB
     - 12.398 dB
     - 12.386 dB
   * - nf_hg
     - at most 4.5 dB
     - 2.2891 dB
     - 3.6782 dB
     - 2.4831 dB
     - 3.9124 dB
     - 1.7291 dB
     - 3.1798 dB
   * - nf_hg_stretch
     - at most 3.5 dB
     - 2.2891 dB
     - 3.6782 dB, missed on the schematic (stretch)
     - 2.4831 dB
     - 3.9124 dB, missed on the schematic (stretch)
     - 1.7291 dB
     - 3.1798 dB
   * - s11
     - at most -7 dB
     - -10.35 dB
     - -9.1145 dB
     - -10.106 dB
     - -9.3113 dB
     - -12.681 dB
     - -9.5374 dB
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
     - 0.2787 us
     - 0.3002 us
     - 0.2955 us
     - 0.3922 us
     - 0.2217 us
     - 0.4138 us
   * - iip3_lg
     - at least -15 dBm
     - -10.559 dBm
     - -10.594 dBm
     - -10.32 dBm
     - -10.546 dBm
     - -12.863 dBm
     - -10.823 dBm
   * - model_agreement
     - at most 1 dB
     - 0.018244 dB
     - 0.048007 dB
     - 0.051753 dB
     - 0.046814 dB
     - 0.012425 dB
     - 0.017097 dB
   * - bias_fast_ramp
     - at most 6 %
     - 0.8187 %
     - 1.4813 %
     - 0.812 %
     - 0.298 %
     - 0.3773 %
     - 1.4036 %
   * - bias_en_tied
     - at most 6 %
     - 0.8255 %
     - 1.5098 %
     - 0.8651 %
     - 0.2456 %
     - 0.3705 %
     - 1.4152 %
   * - bias_clock_phase
     - at most 6 %
     - 0.8234 %
     - 1.507 %
     - 0.8645 %
     - 0.2484 %
     - 0.368 %
     - 1.4211 %
   * - bias_clock_phase_release
     - at most 6 %
     - 0.8225 %
     - 1.506 %
     - 0.8652 %
     - 0.2494 %
     - 0.3691 %
     - 1.4183 %

Every row of the specification and of the project that these benches feed is met at every crossing. The high-gain noise figure is highest at ss_hot_low_rc, 3.91 dB, where low resistance lowers the de-Q resistor of the L1 tank and the slow devices at 85 C give M1 its lowest gm. The de-Q resistor is n diffusion, whose spread over res corners is half that of res_high_po and whose resistance rises faster with temperature, so the gain from the input port to the gate of M3 stays between 13.58 dB (ss_cold_low_rc) and 16.25 dB (ff_cold_high_rc) over the crossings (model bench). The stretch noise figure is missed at ff_hot_low_vdd (3.68 dB) and ss_hot_low_rc. The low-gain IIP3 of the model is lowest at ff_cold_high_rc, -12.86 dBm, where the gain into M3 is highest (see Open misses). The bias error without mismatch reaches 1.51 % at ff_hot_low_vdd, against 0.80 to 1.63 % at the corners of the specification.

En tied to vdd on every ramp
----------------------------

The calibration with en tied to vdd is a CI row on the 1 us ramp. On the 0.1 us and 100 us ramps it is run outside CI by ``make tied-ramps``, which runs the row ``bias_en_tied_ramps`` of ``crossings/lna.toml``::

   signoff sim crossings/lna.toml calibration_tied -j 2 --out build/tied_ramps

at the corners of the specification and at the crossings, and the row ``bias_en_tied_slow_samples`` with 10 mismatch samples on the 100 us ramp at ss_cold and ff_hot. One run on the 100 us ramp takes several CPU minutes, so ``JOBS`` sets how many run at once. The figures below come from one such run (``make tied-ramps JOBS=8``) on commit a29184e, with ``lna_stage1``, ``lna_core`` and ``lna_dac`` extracted from their layouts and the other blocks as schematics. Its 40 runs took 6647 CPU seconds (the cpu_s figures of the runs, on an 8-core machine shared with other simulation jobs). The release and done times are taken from t_valid, the instant vdd crosses 1.62 V, and a negative time is before it. On the 100 us ramp the calibration ends before the supply is valid, and the bias is measured 2 us after t_valid as always.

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
     - 0.107 us
     - 1.751 us
     - 13
     - 1.63 %
   * - tt
     - 100 us
     - -5.184 us
     - -3.559 us
     - 14
     - 1.18 %
   * - ss_cold
     - 0.1 us
     - 0.132 us
     - 1.741 us
     - 18
     - 0.82 %
   * - ss_cold
     - 100 us
     - -6.218 us
     - -4.559 us
     - 18
     - 0.83 %
   * - ss_hot
     - 0.1 us
     - 0.167 us
     - 1.841 us
     - 17
     - 0.80 %
   * - ss_hot
     - 100 us
     - -6.356 us
     - -4.659 us
     - 17
     - 0.68 %
   * - ff_cold
     - 0.1 us
     - 0.068 us
     - 1.759 us
     - 9
     - 1.36 %
   * - ff_cold
     - 100 us
     - -4.799 us
     - -3.177 us
     - 10
     - 1.88 %
   * - ff_hot
     - 0.1 us
     - 0.093 us
     - 1.759 us
     - 8
     - 1.08 %
   * - ff_hot
     - 100 us
     - -4.511 us
     - -2.877 us
     - 8
     - 1.43 %
   * - ff_hot_low_vdd
     - 0.1 us
     - 0.147 us
     - 1.841 us
     - 8
     - 1.48 %
   * - ff_hot_low_vdd
     - 100 us
     - -5.554 us
     - -3.859 us
     - 8
     - 1.51 %
   * - ss_cold_low_rc
     - 0.1 us
     - 0.162 us
     - 1.841 us
     - 7
     - 0.81 %
   * - ss_cold_low_rc
     - 100 us
     - -6.220 us
     - -4.559 us
     - 7
     - 0.87 %
   * - ss_hot_low_rc
     - 0.1 us
     - 0.204 us
     - 1.841 us
     - 6
     - 0.30 %
   * - ss_hot_low_rc
     - 100 us
     - -6.122 us
     - -4.459 us
     - 6
     - 0.24 %
   * - ff_cold_high_rc
     - 0.1 us
     - 0.068 us
     - 1.759 us
     - 22
     - 0.38 %
   * - ff_cold_high_rc
     - 100 us
     - -4.827 us
     - -3.177 us
     - 22
     - 0.53 %
   * - ff_hot_high_rc
     - 0.1 us
     - 0.088 us
     - 1.759 us
     - 20
     - 1.40 %
   * - ff_hot_high_rc
     - 100 us
     - -4.742 us
     - -3.077 us
     - 21
     - 1.10 %

.. list-table:: 100 us ramp, en tied to vdd, mismatch samples
   :header-rows: 1

   * - Corner
     - Samples
     - Release
     - SAR code
     - Bias error
   * - ss_cold
     - 10
     - -7.01 to -5.41 us
     - 16 to 22
     - 0.80 to 3.73 %
   * - ff_hot
     - 10
     - -5.16 to -3.86 us
     - 7 to 10
     - 0.60 to 4.26 %

Every case holds 6 %. On the 100 us ramp the trim is made at the release voltage of the power-on reset, near 1.51 to 1.53 V, and the bias then moves as vdd rises to the corner's supply. The 100 us ramp reads the bias 2 us after t_valid, when vdd on the 1.98 V corners is only about 1.66 V, so the full rise to 1.98 V is judged by the row ``supply_rise`` of the design's configuration instead, with the code held. On the 0.1 us ramp done comes at most 1.84 us after t_valid (ss_hot_low_rc), which leaves 0.16 us of settling before the bias is measured.

Pad capacitance of the input
----------------------------

The pad capacitance on rf_in (``pad_ff``, 150 fF) and Lg (``lg_nh``, 10.4 nH) are parameters of the board, and Lg's series resistance scales with Lg at a Q of 30. ``make pad-range`` runs ``crossings/pad_range.py``, which uses the configuration ``crossings/pad_range.toml``, the design's own with nothing added, so that CI does not run it. It first runs the sparam bench at tt with the default board::

   signoff sim crossings/pad_range.toml sparam --corner tt --at pad_ff=150 --at lg_nh=10.4 -j 2

and takes Lg and the pad off the high-gain S11 to find the input admittance of the chip over the band. For each pad of 100, 150, 200 and 300 fF it finds the Lg that puts the S11 minimum at 2.44 GHz, rounds it to 0.1 nH and runs::

   signoff sim crossings/pad_range.toml sparam noise --corner tt,ss_cold,ff_hot --at pad_ff=PAD --at lg_nh=LG -j 2

It prints where the S11 minimum falls at tt in each run, and the table of S11, S21 and the noise figure in high gain, worst in band, that the datasheet gives (section Input match over the pad capacitance), also written to ``build/pad_range/table.rst``. The target exits with an error when a case misses the limit of the specification on S11, S21 or the noise figure, after every case has run. The run on commit a29184e took 25 simulations (13 sparam and 12 noise), 373 CPU seconds of ngspice (the cpu_s figures of the runs), on two cores of an 8-core machine shared with other simulation jobs, with ``lna_stage1``, ``lna_core`` and ``lna_dac`` extracted and the other blocks as schematics. The 300 fF case misses S11 at tt, ss_cold and ff_hot.

Open misses
-----------

The misses of these runs stand in ``signoff/pending``, which CI prints, with their values and reasons, under keys with no colon: ``release_to_done`` (done 1.84 us after t_valid at ss_hot_low_rc, against 1.4 us), ``crossing_g3_gain_ff_cold_high_rc`` (16.25 dB into the gate of M3, against the 15.5 dB cap), ``nf_hg_stretch`` and ``pad_range_s11_300ff`` (S11 of -5.32 to -5.74 dB with 300 fF on rf_in and its centring Lg of 7.7 nH, against -7 dB).
