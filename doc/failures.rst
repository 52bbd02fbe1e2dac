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
   With the PMOS diode at one unit, the 66-unit gate line of about 23 pF settled in 1.5 us. The diode now runs at four units (80 uA), which brings the settling near 150 ns.

M3 bias node floating with en low
   The bias node of M3 floated to vdd with en low. A switch now pulls it to vss.
