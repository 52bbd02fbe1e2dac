2.4 GHz Self-Calibrating LNA
============================

The IP is a low-noise amplifier for the 2.40 to 2.48 GHz band of a Bluetooth and 802.11b/g receiver, built at transistor level on SKY130. An inductively degenerated cascode is followed by a current-steering cascode, which gives about 18 dB of S21 at typical in high gain. The second stage steers its signal current in quarters between the output tank and a decoupled dump node, so the gain steps by 0, -6 and -12 dB while the supply current stays constant. The bias is trimmed at start-up: a 5-bit current DAC feeds the bias mirror, and successive-approximation logic searches the DAC until a replica's drop across a kit resistor matches a 20 uA reference current through a matched resistor. The trim removes the process spread of the on-chip reference.

The input stage (``lna_stage1``), the second stage with its bias mirror (``lna_core``) and the DAC (``lna_dac``) are drawn and extracted. The reference, the comparator and the power-on reset are schematics with junction areas and estimated wire loads. All coils are off the drawn core and are modelled as lumped parts with the Q given below.

Block diagram
-------------

::

   50 ohm --Lg 10.4 nH (off-chip, Q 30)-+ rf_in          vdd1 (bond)               vdd2 (bond)
                                       |                  |                         |
                                 lna_stage1 ---------- L1 tank --C--> lna_core: stage 2 ---- L2 tank --C tap--> rf_out
                                 M1 + M2, Ls           (de-Q R1)      M3 + CG 1:1:2 --> dump node (RC from vdd)
                                       ^ ib1                          ^ vcas        ^ steer
                                       |                              |             |
   lna_ref (on vdd) --> lna_dac (24 + code units) --> lna_core: cascode bias mirror --> replica (8 x iref)
                           ^ code[4:0], half                                             |
                           |                                                             v
   clk, en, gain[1:0] --> lna_ctrl (SystemVerilog) <-- lna_latch (StrongARM) <-- lna_preamp <-- iref (20 uA)
                              ^ rst_n
                           lna_por (supply threshold with hysteresis, reference good)

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
     - View
   * - ``lna_stage1``
     - M1 common source (W 90 um, L 0.15 um) and M2 cascode, source coil Ls, extra gate-source MIM, DC block and gate bias resistor, bias device MB1 with its gate loop, L1 tank MIM, de-Q resistor R1 (n diffusion), coupling MIM to stage 2
     - drawn and extracted
   * - ``lna_core``
     - M3 common source at a fixed current, common-gate segments A, B and C (1, 1 and 2 units) that route their current to the output tank or the dump node, steering drivers, a regulator that drives their gate line vcas from a replica, and the cascode bias mirror with its replica
     - drawn and extracted
   * - ``lna_ref``
     - self-biased PTAT plus CTAT reference with start-up, running from vdd whatever en is
     - schematic
   * - ``lna_dac``
     - 5-bit binary PMOS current DAC, 23.5 base units plus 1 to 16 units and a half unit
     - drawn and extracted
   * - ``lna_preamp``
     - matched replica and reference resistors and a resistively loaded preamp
     - schematic
   * - ``lna_latch``
     - StrongARM latch with an SR output latch
     - schematic
   * - ``lna_por``
     - power-on reset: a divided supply against a 2:48 PNP comparison at a 4:1 current ratio, with hysteresis and a reference-good flag
     - schematic
   * - ``lna_ctrl``
     - enable synchroniser, start wait, 5-bit SAR, latch clock gate, gain decoder
     - SystemVerilog, placed and routed on sky130hd

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V. Reference, DAC, mirror, comparator, logic, and the dump node through its filter
   * - vdd1, vdd2
     - supply
     - return of the L1 and of the L2 tank, each on its own pad with its own decoupling
   * - vss
     - ground
     - down-bonded paddle
   * - rf_in
     - input
     - gate of M1 through the on-chip DC block. Lg is off-chip, in series with the 50 ohm source
   * - rf_out
     - output
     - 50 ohm, from the capacitive tap of the output tank
   * - en
     - input
     - low turns off the DAC, mirror, stages and comparator and holds the logic in reset at mid-scale. A rising edge starts a calibration. It can be tied to vdd, and the power-on reset then starts the calibration
   * - clk
     - input
     - 10 MHz clock, used only while calibrating
   * - gain[1:0]
     - input
     - 00 high gain (segments A, B and C to the output), 01 medium (A and B), 10 and 11 low (A)
   * - iref
     - input
     - 20 uA reference current into the on-chip reference resistor
   * - done
     - output
     - high once the calibration has ended

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply vdd, vdd1, vdd2
     - 1.62 to 1.98 V, valid from 1.62 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 10 MHz while calibrating
   * - Reference current
     - 20 uA from a high-impedance source
   * - Source and load
     - 50 ohm
   * - Gate coil Lg (off-chip)
     - 10.4 nH, Q 30, for 150 fF of pad (see Input match over the pad capacitance)
   * - Source coil Ls, tank coils L1 and L2 (off the drawn core)
     - 0.75 nH, 3 nH and 8 nH, Q 10 at 2.44 GHz
   * - Board
     - 150 fF on each RF pad, 1 nH bond on each supply pad

Every RF figure below is referred to the incident wave at the 50 ohm input port, which is half the source EMF. At 2.44 GHz and tt the rf_in pad sits 12.4 dB higher behind Lg (from the high-gain S11 of the sparam run at tt with the default board in ``make pad-range`` on commit a29184e, all three drawn blocks extracted, and the impedance of Lg).

Calibration
-----------

The supply is valid from t_valid, when vdd crosses 1.62 V. en rises there, or is tied to vdd, in which case ``lna_por`` holds ``rst_n`` low until the supply is above its rising threshold and the reference is good. Two clock cycles synchronise the release and five more let the DAC, mirror and replica settle. On the 0.1 us ramp the replica is within 1 % of its settled value 0.45 us (ss_cold) and 0.53 us (ss_hot) after en (``make start-after-en`` on commit a29184e, code at mid-scale, the three drawn blocks extracted), which is where a first decision after two wait cycles would fall. The SAR then tries bit 4 down to bit 0, two cycles a bit. The trial code changes on a rising edge, the latch fires on the falling edge 150 ns later, and the decision is registered on the next rising edge. During the search the DAC carries 23.5 base units, and half adds the missing half unit once the search has ended, so the final code rounds instead of truncating. When done rises the latch clock is gated off and the preamp is disabled, so no clock activity remains while the LNA amplifies.

A gain change only moves the steering gates and needs no new calibration. The pull-ups raise the gate bus of the device that turns on to vcas in about 20 to 40 ns, the slower pull-downs let its twin's bus go once it is up, and a regulator holds vcas while the buses charge, so the current of M3 passes from one device to the other. The total supply current stays within 3.44 % of its settled value in every 10 ns mean after a change (row gain_change_supply, worst at ss_cold), and the current of M3 within 3.74 % of its own (ff_cold). With a -40 dBm tone at 2.44 GHz the gain is within 1 dB of its new value 28 to 114 ns after a change from 00 to 10 and 22 to 88 ns after the change back, and within 0.1 dB after 49 to 159 ns and 26 to 165 ns, slowest at ss_hot (``make gain-settle`` on commit a29184e at every corner, gain over windows of ten periods, the three drawn blocks extracted). On a change up the gain first dips by 0.5 to 1.7 dB below the low-gain value for about 10 ns.

Dropping en stops the bias and resets the SAR, and raising it again recalibrates. Without a clock the code stays at mid-scale and the LNA amplifies with an uncalibrated bias. Without iref the search ends at code 0, the lowest current.

The timing below comes from the main bench (1 us supply ramp, en raised at t_valid) and the calibration bench (0.1 us ramp, row bias_fast_ramp, no mismatch) of the run named under Performance. Both simulate the whole circuit in a transient with the logic co-simulated in Icarus, ``lna_stage1``, ``lna_core`` and ``lna_dac`` extracted and the other blocks schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code found
     - done after t_valid, 1 us ramp
     - Reset release after t_valid, 0.1 us ramp
     - done after t_valid, 0.1 us ramp
     - Bias error, 0.1 us ramp
   * - tt
     - 13
     - 1.64 us
     - 107 ns
     - 1.75 us
     - 1.62 %
   * - ss_cold
     - 18
     - 1.64 us
     - 132 ns
     - 1.74 us
     - 0.82 %
   * - ss_hot
     - 17
     - 1.64 us
     - 167 ns
     - 1.84 us
     - 0.80 %
   * - ff_cold
     - 9
     - 1.62 us
     - 68 ns
     - 1.76 us
     - 1.36 %
   * - ff_hot
     - 8
     - 1.72 us
     - 93 ns
     - 1.76 us
     - 1.08 %

The bias budget of the document LNA architecture (section Budgets) is set against measured terms below, for the worst branch. The terms come from the CI run named under Performance (calibration bench, 10 mismatch samples a corner, and the supply-rise bench with 20 mismatch samples a corner after a DC trim at 1.49 V, the three drawn blocks extracted).

.. list-table:: Bias error, worst branch, against the budget
   :header-rows: 1

   * - Term
     - Kind
     - Allowance
     - Measured
   * - Half an LSB at the lowest code found (code 8, ff_hot)
     - systematic
     - 2.1 %
     - 1.56 %
   * - Error with no mismatch (mirrors, settling and the rounding residual of the corner's code, row bias_fast_ramp)
     - systematic
     - 1.0 %
     - 0.80 to 1.62 %
   * - Supply from 1.62 V to 1.98 V after a trim at 1.49 V, code held (row supply_flat)
     - systematic
     - 0.5 %
     - 0.71 to 0.87 %
   * - Random, 3 sigma of the M3 branch at 1.98 V after the early trim (the M3 pair, the common error of the loop and the scatter of the rounding)
     - random
     - 3.4 %
     - 3.1 to 4.7 %
   * - Mean + 3 sigma of the worst branch after the early trim (rows bias_early_*)
     -
     - 6.0 %
     - 5.77 % (M1 at 1.98 V, ff_cold)

The budget does not close at 3 sigma, through the supply term and the random term of the M3 branch (see the design failures), although every branch holds 6 % at mean plus and minus 3 sigma of its 20 samples. The M3 pair itself now has a sigma of 0.74 to 0.79 % (pairs bench, 20 samples, schematic), against 1.25 to 1.31 % before its degeneration was raised to 80 ohm. The row bias holds in every sample, because it trims at the corner's own supply, and its worst sample is 4.93 % (ff_hot, sample 9).

The bias row is measured 2 us after t_valid and held to the end of the run. The plot shows one calibration at tt with mismatch (sample 1 of the bias row): the code against time, and the error of the four bias branches (the two mirror outputs MB1 and MB3, and the drain currents of M1 and M3) against their targets of 35, 50, 175 and 125 times iref.

The power-on reset releases ``rst_n`` once the supply is above its rising threshold and the reference drives at least about half of its current into a sense resistor. It asserts again below its falling threshold. It does not look at en, which reaches the logic by its own pin, so rst_n depends on the supply and the reference alone. Below its working range the comparator output cannot rise, so a supply that stops at 1.0 or 1.3 V holds the logic in reset.

.. list-table:: Power-on reset, por bench of the CI run of commit 6db4bd4 (the reset is unchanged since), supply ramped at 25 mV/us, 10 mismatch samples a corner, schematic
   :header-rows: 1

   * - Corner
     - Release, mean
     - Release, sigma
     - Release, mean - 5 sigma to mean + 5 sigma
     - Fall point, mean
     - Fall point, mean + 5 sigma
     - Least hysteresis
   * - tt
     - 1.530 V
     - 6.3 mV
     - 1.498 to 1.561 V
     - 1.452 V
     - 1.483 V
     - 77 mV
   * - ss_cold
     - 1.522 V
     - 6.1 mV
     - 1.492 to 1.553 V
     - 1.441 V
     - 1.472 V
     - 80 mV
   * - ss_hot
     - 1.522 V
     - 7.0 mV
     - 1.487 to 1.557 V
     - 1.444 V
     - 1.478 V
     - 77 mV
   * - ff_cold
     - 1.527 V
     - 5.7 mV
     - 1.498 to 1.555 V
     - 1.448 V
     - 1.477 V
     - 78 mV
   * - ff_hot
     - 1.534 V
     - 6.6 mV
     - 1.501 to 1.567 V
     - 1.459 V
     - 1.491 V
     - 74 mV

The release must lie between the lowest supply at which the trim is still correct (1.48 V at ss_cold and ss_hot, from the supply-rise bench swept in 20 mV steps, extracted core) and 1.60 V, and the fall point must stay under 1.52 V, so a 100 mV dip from 1.62 V keeps the trim. The reset draws 37 uA at tt.

.. image:: calibration_tt.png

Performance
-----------

The table below holds every row of the specification and of the project, with its limit and its least, typical and worst value over the five corners. It was generated by ``make datasheet-table`` from the values of ``.ci/run`` on a fresh clone of commit a29184e, the run that also gave the calibration timing, the bias budget and the plots (``make plots``). Tables that name another run say so. In every transistor row of the whole circuit ``lna_stage1``, ``lna_core`` and ``lna_dac`` are extracted from their layouts with their wiring capacitance and the other blocks are schematics with junction areas and estimated wire loads. The rows of the block configurations simulate their own block extracted and the others as schematics. The RF benches use the code of a trim search held through the kit buffers, and the calibration and main benches use the code that the logic finds.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

Every one of the 50 samples of the bias row calibrates and holds 6 %. The project row supply_flat is missed at every corner, and so is the noise stretch of 3.5 dB at ss_hot (see Limitations). Every other row is met.

.. list-table:: Gain steps, sparam bench, worst in band
   :header-rows: 1

   * - gain[1:0]
     - Segments to the output
     - S21 at tt
     - S21, lowest corner
   * - 00
     - A, B, C
     - 18.07 dB
     - 14.93 dB (ss_hot)
   * - 01
     - A, B
     - 11.52 dB
     - 8.63 dB (ss_hot)
   * - 10, 11
     - A
     - 5.61 dB
     - 2.62 dB (ss_hot)

.. include:: datasheet_table.rst

.. image:: band_corners.png

The first plot shows S21 and S11 over the band in high (solid), medium (dashed) and low gain (dotted), and the high-gain noise figure, at every corner (sparam and noise benches). The second shows the three gain steps at tt from 0.1 to 20 GHz. Out of the band, S21 has a second peak of about 4 dB near 0.95 GHz in high gain, where mu still stays above 1.1.

.. image:: sparam_tt.png

Input match over the pad capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 150 fF on rf_in in the benches stands for the pad with its protection, and Lg is the board's matching part. For a pad of 100 to 300 fF, the table gives the Lg that puts the S11 minimum at 2.44 GHz at tt, rounded to 0.1 nH, and the high-gain rows with that Lg at tt, ss_cold and ff_hot. Lg keeps its Q of 30, so its series resistance scales with it. Each Lg is found from the input admittance of the chip, taken from the high-gain S11 of one sparam run at tt with the default board (150 fF, 10.4 nH), and the runs with that Lg put the S11 minimum at tt between 2.4322 GHz (300 fF) and 2.4406 GHz. The figures come from one run of ``make pad-range`` on commit a29184e, with ``lna_stage1``, ``lna_core`` and ``lna_dac`` extracted and the other blocks as schematics, no mismatch. S11 is the worst of the three gain steps.

.. list-table:: Pad capacitance and Lg, sparam and noise benches, worst in band (make pad-range)
   :header-rows: 1

   * - Pad
     - Lg
     - Corner
     - S11, worst in band
     - S21 high gain, worst in band
     - NF high gain, worst in band
   * - 100 fF
     - 11.8 nH
     - tt
     - -14.05 dB
     - 18.43 dB
     - 2.73 dB
   * - 100 fF
     - 11.8 nH
     - ss_cold
     - -13.33 dB
     - 17.23 dB
     - 2.22 dB
   * - 100 fF
     - 11.8 nH
     - ff_hot
     - -12.35 dB
     - 16.04 dB
     - 3.27 dB
   * - 150 fF
     - 10.4 nH
     - tt
     - -10.36 dB
     - 18.07 dB
     - 2.83 dB
   * - 150 fF
     - 10.4 nH
     - ss_cold
     - -10.35 dB
     - 16.92 dB
     - 2.29 dB
   * - 150 fF
     - 10.4 nH
     - ff_hot
     - -9.58 dB
     - 15.68 dB
     - 3.39 dB
   * - 200 fF
     - 9.3 nH
     - tt
     - -8.13 dB
     - 17.66 dB
     - 2.99 dB
   * - 200 fF
     - 9.3 nH
     - ss_cold
     - -8.28 dB
     - 16.54 dB
     - 2.41 dB
   * - 200 fF
     - 9.3 nH
     - ff_hot
     - -7.66 dB
     - 15.25 dB
     - 3.58 dB
   * - 300 fF
     - 7.7 nH
     - tt
     - -5.55 dB
     - 16.76 dB
     - 3.39 dB
   * - 300 fF
     - 7.7 nH
     - ss_cold
     - -5.74 dB
     - 15.70 dB
     - 2.73 dB
   * - 300 fF
     - 7.7 nH
     - ff_hot
     - -5.32 dB
     - 14.33 dB
     - 4.05 dB

With 300 fF the match misses the S11 limit of -7 dB at every corner run (-5.32 dB at ff_hot). At 2.44 GHz the input of the chip at tt is 53.9 - j247 ohm (from the run with the default board), and the pad across it leaves a real part of 28.3 ohm at 100 fF and 11.7 ohm at 300 fF, which a series coil cannot raise. A centred Lg holds -7 dB at 2.44 GHz at tt up to about 240 fF (from the same admittance, not simulated at that pad), and 200 fF is the largest pad run that meets the limit at every corner run (-7.66 dB at ff_hot). From 100 to 300 fF the high-gain S21 falls by 1.5 to 1.7 dB and the noise figure rises by 0.5 to 0.8 dB, and both stay within their limits.

Behavioural model
-----------------

``model/lna_model.py`` describes the LNA by a few equations whose parameters come from short block runs at the corner in question. The model bench (``benches/model.py``, ``make model``) makes those runs on the sign-off netlist, so the three drawn blocks are extracted, and in the same command simulates the transistors' own high-gain S21 to compare.

Each stage is a resonance, H(f) = H0 / (1 + jQ(f/f0 - f0/f)). The stage-1 gain G1 runs from the incident wave to the gate of M3 and is fitted to an ac run driven from the port. The stage-2 gain G2 runs from the gate of M3 to rf_out into 50 ohm, and is fitted in each gain step to an ac run that injects a current at the gate of M3 with the port terminated. Both fits use 51 points from 2.2 to 2.7 GHz, and 1/abs(H)^2 = c0 + c1 f^2 + c2/f^2 makes them linear least-squares problems. The model's high-gain S21 is G1 times G2 in high gain, and its step is G2 in high gain over G2 in low gain.

The noise figure follows Friis, F = F1 + (F2 - 1)/Ga1, where the stage terms are the output noise of each block's devices in a .noise run, referred to the source. The board and Lg belong to stage 1, and the coils and output network of the top level to the stage that they load. The blocks' terms must add up to the total output noise within 1%, so the model's noise figure equals that of the transistors by construction.

The low-gain IIP3 comes from M1 and M3. Each device is swept at DC about its operating point in vgs, vds and vbs (+-50 mV each), and its drain current is fitted as a fifth-order series in the three offsets. The terms of second and third order give the channel current at each product (2 f1 - f2 and 2 f2 - f1) from the cubic term and from the mixing of each tone with the second-order currents at the difference (f2 - f1) and sum (2 f1) frequencies. How much vgs, vds and vbs of each device move per volt of incident wave at each tone, how much a current across either channel moves them at the difference and sum frequencies, and how much a product current reaches rf_out, all come from ac runs of the low-gain circuit, with a current source placed across each channel. A device's term is the incident-wave amplitude at which its product at rf_out equals the fundamental. The two terms are added in phase, 1/A^2 = 1/A1^2 + 1/A3^2, which is the worst case, and the larger of the two products is taken. The model assumes tones at 2.43 and 2.45 GHz, 20 MHz apart, because the mixing through the degeneration depends on the spacing. M3 sees the whole stage-1 swing in every gain step, and the output devices of stage 2 are not modelled.

.. list-table:: Model bench, every corner (model on the three drawn blocks extracted, CI run of commit a29184e)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - G1 at 2.44 GHz
     - 14.73 dB
     - 14.64 dB
     - 14.79 dB
     - 15.15 dB
     - 14.47 dB
   * - G2 at 2.44 GHz, high, medium, low gain
     - 3.57, -2.98, -8.84 dB
     - 3.06, -3.44, -9.37 dB
     - 0.97, -5.40, -11.39 dB
     - 4.26, -2.06, -7.71 dB
     - 1.88, -4.36, -10.09 dB
   * - High-gain S21, lowest in band, model and transistors
     - 18.09, 18.07 dB
     - 16.92, 16.92 dB
     - 14.92, 14.93 dB
     - 18.71, 18.76 dB
     - 15.63, 15.68 dB
   * - Largest S21 difference over the band (row model_agreement)
     - 0.016 dB
     - 0.018 dB
     - 0.023 dB
     - 0.052 dB
     - 0.049 dB
   * - Noise figure, worst in band, and its stage-1 and stage-2 terms of F
     - 2.83 dB, 0.42, 0.39
     - 2.29 dB, 0.32, 0.29
     - 3.67 dB, 0.59, 0.61
     - 1.87 dB, 0.25, 0.20
     - 3.39 dB, 0.50, 0.56
   * - sqrt(4/3 abs(a1/a3)) of M1 and M3 at a fixed drain, peak at vgs
     - 0.58, 0.79 V
     - 0.58, 0.79 V
     - 0.61, 0.85 V
     - 0.42, 0.65 V
     - 0.61, 0.76 V
   * - vgs of M1 and M3 per ampere across its own channel at 20 MHz
     - 18.9, 26.3 ohm
     - 18.9, 25.6 ohm
     - 21.4, 27.3 ohm
     - 14.4, 22.9 ohm
     - 18.2, 26.0 ohm
   * - IIP3 terms at the port, M1 and M3
     - -6.69, -8.49 dBm
     - -6.27, -8.54 dBm
     - -6.03, -8.69 dBm
     - -8.92, -10.22 dBm
     - -7.21, -8.45 dBm
   * - Low-gain IIP3, both terms, worse product (row iip3_lg)
     - -10.69 dBm
     - -10.56 dBm
     - -10.57 dBm
     - -12.63 dBm
     - -10.88 dBm

At tt the IIP3 is 0.8 dB above the typical target of -11.5 dBm in the budget of the document LNA architecture (section Budgets), because M1 and M3 tolerate about 0.58 and 0.79 V peak at their gates from a1 and a3 alone, where the budget assumed 0.5 and 0.6 V. The mixing through the degeneration and the drain of M3 take part of that back. M1 sits nearest its third-order limit at ff_cold, where its gm/Id is highest, and the 90 um M1 of the rebalanced stage 1 holds its own term there at -8.92 dBm (-6.22 dBm before the rebalance). At the ff corners the worse product is the upper one (2.47 GHz), at the others the lower one (2.41 GHz).

The model is checked outside CI against a two-tone transient of the whole circuit in low gain at tt (``make two-tone``, transistors, the three drawn blocks extracted, about 8 CPU minutes). Two equal tones at 2.43 and 2.45 GHz enter from the 50 ohm port, the code of the trim search is held, and the spectrum of rf_out is taken over 100 ns, a whole period of both tones and both products, after 50 ns of settling. A run with one tone alone leaves the numerical floor.

.. list-table:: Two-tone transient, low gain, tt (make two-tone)
   :header-rows: 1

   * - Incident power a tone
     - Fundamental at rf_out
     - Products at 2.41 and 2.47 GHz
     - IIP3 from this level
   * - -35 dBm
     - -29.22 dBm
     - -77.09 and -77.07 dBm
     - -11.08 dBm
   * - -30 dBm
     - -24.45 dBm
     - -62.14 and -62.11 dBm
     - -11.17 dBm
   * - -25 dBm
     - -20.19 dBm
     - -47.61 and -47.56 dBm
     - -11.32 dBm

The products rise by 2.95 dB a dB and the fundamental by 0.90 dB a dB, so the lowest level gives the intercept, -11.08 dBm, and the numerical floor sits 43 dB under the smallest product. The model gives -10.69 dBm at tt for the same tones, 0.38 dB above it. These figures come from one run of ``make two-tone`` outside CI on commit a29184e, the design of the CI run named under Performance, with the three drawn blocks extracted. The first form of the model, with a1 and a3 of each device at a fixed drain alone, gave 1.36 dB above the transistors on the earlier stage 1, and it was mended after this check (see the design failures). Nothing in the model is fitted to the two-tone figures.

Layout
------

``lna_core`` is drawn by ``layout/lna_core.py`` with klayout.db (``make layout`` writes ``build/gds/lna_core.gds``). It measures 480 x 473 um. The PMOS mirror is a 36 x 3 common-centroid array of one-finger units with dummy poly. The cascodes are in fingers of 40 to 50 um, M3 is split on both sides of MB3 in one orientation, segment C sits between A and B, and the matched degeneration resistors are interleaved. The 152 pF bypass of M3's degeneration is four MIMs of 138 um right of the metal 3 straps. The vcas regulator takes three rows and the steering pull-downs a row of their own, beside the enable switches and the other steering devices, and its 1 pF Miller MIM and the 0.13 pF MIM of vcas_ref join the column of gate-bus MIMs over the PMOS arrays, placed so that their metal 4 leads clear those of the degeneration MIMs. Guard rings surround the arrays, and every port is labelled on metal 3. The coils, the tank and tap MIMs, the decoupling and the dump node filter stay outside the core.

In the same run ``signoff run`` on the configuration of each drawn block finds zero DRC errors in the kit's KLayout deck and in Magic's full rules and an LVS match, and judges the block's own rows with that block extracted and the others as schematics. ``lna_core`` gives s21_hg_extracted 15.74 dB at its worst corner (ff_hot) against 12 dB, ``lna_stage1`` nf_hg_extracted 3.58 dB (ss_hot) against 4.5 dB and s11_extracted -9.21 dB (ss_hot) against -7 dB, and ``lna_dac`` bias_dac_extracted 1.63 % (tt) against 6 %. All three end SIGNOFF PASS. Extraction gives ``lna_stage1`` 89 devices and 3.9 pF of wiring capacitance, and ``lna_dac`` 105 transistors and 2.5 pF. The plots are drawn by ``doc/layout_plot.py`` (``make layout-plot``).

.. image:: lna_core_layout.png

``lna_stage1`` is drawn by ``layout/lna_stage1.py`` and measures 223.3 x 238.4 um. M1 is five islands of four 4.5 um fingers, with one finger of MB1 between each pair of islands in the same orientation, and the six degeneration units sit in one row with MB1's unit among M1's five. The degeneration row runs straight down into the 60 pF bypass, which lies below the array, and the src pin sits on its top plate at the left edge beside rf_in. The gate is fed from one side, from the top plate of the DC block through a stack of eight vias a level into a metal 2 bus along the gate straps. The tank MIM sits over M2, a guard ring surrounds M1, and the LVT follower of the gate loop sits in its own p-well inside a deep n-well, with its body on its source. The layout puts 32 fF on rf_in from the bottom plate of the DC block and 24 fF on the gate, which moved the input resonance from about 2.46 to 2.29 GHz at tt. The gate-source MIM was therefore cut from 7.8 to 6.8 um and Lg from 11 to 10.4 nH (see the design failures).

.. image:: lna_stage1_layout.png

``lna_dac`` is drawn by ``layout/lna_dac.py`` and measures 143.0 x 138.6 um. Its 60 units of W 2 um and L 4 um (the base, the five bits, the half units and two dummies tied off) form a 6 x 10 common-centroid array between rows of dummy poly. Each unit is its own diffusion in one orientation, each group takes point-symmetric pairs of places, and bit 0 shares the central pair with the odd base unit. The cascodes, with an n-tap column beside each, the switches and the PMOS logic sit in one row under the array, with the NMOS logic below.

.. image:: lna_dac_layout.png

``make layout`` also writes the LEF abstract of every drawn block with ``layout/lef.py``, which reads the block's GDS. The macro is of class BLOCK with the size of the cell's extent: 223.320 x 238.400 um for ``lna_stage1``, 480.445 x 473.115 um for ``lna_core`` and 143.025 x 138.640 um for ``lna_dac``. Each label on metal in the top cell becomes a pin on the metal under it, vdd, vdd1 and vdd2 are power and vss is ground, and every other piece of li1 to met4 is an obstruction. The abstracts hold 10, 12 and 12 pins, and each passes the lef check of its configuration (size, pins on their own nets' metal, every piece of metal under a pin or an obstruction) in the same run.

Calibration logic
-----------------

``rtl/lna_ctrl.sv`` is the same source in the whole-circuit benches, where ngspice co-simulates it through d_cosim with Icarus, and in the OpenROAD flow. Its self-checking testbench and its reset test run in Icarus (rows logic_bench and logic_reset, no failure and no unknown output), and both drive the reset from ``rst_n`` as well as from en.

``flow/run.sh`` (``make flow``, the flow bench) takes it through the stock OpenROAD flow on sky130hd, repaired at a slow and a fast corner, and times the routed layout at each corner in its own OpenROAD run with parasitics from the kit's max or min rules and 5% derates on cells and nets. The fast Liberty of the kit is at 1.95 V, 30 mV under the top of the supply range.

.. list-table:: Routed logic, flow bench of the CI run of commit 6db4bd4 (the logic is unchanged since)
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, core area, die
     - 86, 2,522 um2, 54 x 54 um
   * - DRC, antenna and routing violations
     - 0
   * - Setup slack, slow (ss, 100 C, 1.60 V, max RC) and fast (ff, -40 C, 1.95 V, min RC)
     - 8.18 ns and 9.32 ns
   * - Hold slack, slow and fast
     - 0.64 ns and 0.16 ns

The least setup slack is on the 10 ns bound from en and rst_n to the asynchronous clears, and the paths of one clock cycle keep more than 27 ns.

.. image:: lna_ctrl_layout.png

Limitations
-----------

Every row of the specification is built and met. ``signoff/pending``, which CI prints, lists every figure that is not met yet, in CI and in the runs outside it, with its value and reason.

- Supply after the trim (row supply_flat). Trimmed at 1.49 V and held, the worst branch moves by 0.71 to 0.87 % from 1.62 V to 1.98 V, against 0.5 %. The reference and DAC alone move 0.25 to 0.46 %, and the core adds about 0.1 % at each of four steps. After the same trim every branch holds 6 % at mean plus and minus 3 sigma of its 20 samples at every corner, the M1 branch at 1.98 V nearest at 5.77 % (ff_cold). With en tied to vdd on the 100 us ramp, where the trim is made at the release voltage, the bias row holds at 4.26 % or less in 10 mismatch samples at ss_cold and ff_hot (``make tied-ramps`` on commit a29184e).
- Release to done. The calibration takes 17 clock edges from the release, because the logic keeps five wait cycles. The replica is within 1 % of its settled value 0.45 to 0.53 us after en at ss_cold and ss_hot on the 0.1 us ramp, and the logic has not been run with two wait cycles on the present core. With en tied to vdd on a 0.1 us ramp at ss_hot and at three crossings (ss_cold_low_rc, ss_hot_low_rc and ff_hot_low_vdd), done comes 1.84 us after t_valid (``make tied-ramps`` on commit a29184e), against 1.45 us.
- The gain into M3 is 16.25 dB at ff, -40 C, 1.98 V with high resistors and capacitors (a crossing), over the 15.5 dB cap of the stage-1 gain, and the model's low-gain IIP3 there is -12.86 dBm.
- The noise stretch of 3.5 dB is missed at ss_hot (3.67 dB), and at two hot crossings (3.68 dB at ff_hot_low_vdd and 3.91 dB at ss_hot_low_rc).
- With 300 fF on rf_in the input match misses -7 dB even with the Lg that centres it (-5.55 dB at tt, -5.74 dB at ss_cold, -5.32 dB at ff_hot), so a pad with its protection above 200 fF, the largest run that meets -7 dB at every corner run, needs a second matching part on the board.
- The bias budget with measured terms does not close at 3 sigma (section Calibration), although every sample of the bias row holds 6 %.
- In ``lna_core`` the vcas_ref unit and the level-shift unit of bias3 are uncascoded and sit 0.17 to 0.36 V under vdd at 1.49 V, vcas is 1.38 to 1.39 V at ss instead of 1.05 to 1.15 V, and the drain of the NMOS output cascode follows vdd.

The noise of the clocked comparator is not simulated, because ngspice has no periodic noise analysis and its devices are silent in transient. The coils are lumped with a fixed Q, and the extraction of the core holds capacitance only.
