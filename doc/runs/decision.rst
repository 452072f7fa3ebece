Decision path runs outside CI
=============================

These runs were made on the schematics (comparator with 16u/0.6u input
devices and a 4u/0.5u NMOS latch pair, tapsel with latched SEL and FORCE) with
`signoff sim` from the project root. Each figure is from the schematic.

Comparator offset
-----------------

Command: ``signoff sim signoff/tafcyc.toml comp_offset --corner CORNER`` with
30 fixed-seed samples, and ``--at comp_index=7`` for comparator 7. The slow runs
used a bisection range of +-32 mV (first step 16 mV, 12 strobes), and none of
their samples came near it. The tt and fast runs use the present range of
+-64 mV (32 mV, 13 strobes). At tt both ranges gave 4.56 mV.

============  ==========  ==========  ==========  ============  ==========
Corner        Comparator  Sigma (mV)  Mean (mV)   Decision (ns)  Power (uW)
============  ==========  ==========  ==========  ============  ==========
tt            13          4.56        5.96        1.22 to 1.26  14.8 to 15.8
slow          13          2.61        0.22        1.93 to 1.99  9.4 to 9.9
slow          7           1.38        -1.85       4.33 to 4.61  7.8 to 8.1
fast          13          7.93        21.6        0.94 to 0.96  24.1 to 24.7
============  ==========  ==========  ==========  ============  ==========

The specification's limit is 6 mV sigma. Comparator 13 is the worst of the
two at slow, as expected, because its pairs decide on one device each. Its
sigma is still below that at typical, because the latch NMOS turns on later at
slow and the gain ahead of the latch is higher.

The decision time budget is 1.5 ns at 2 mV overdrive at slow. Comparator 13
misses it (1.99 ns) and comparator 7 misses it by a factor of three. At slow
the 0.6 V inputs leave the PMOS pairs about 0.48 V of Vsg against a threshold
near 0.45 V, so comparator 7 works in weak inversion.

At fast the comparator misses the limit, with 7.93 mV sigma and a mean of
+21.6 mV. With the old 16 mV first step five of 30 samples ran out of the
bisection range, so the row was not measured at all. Both the mean and the
spread come from the strobe kick, described in the design notes, which grows
with the device strength and the supply.

Noise was not simulated with .noise. A hand estimate for an integrating input
pair, 16 kT/(gm T) with gm = 1 mS and an integration time T = 0.3 ns, gives
about 0.5 mV rms at the comparator input. In the third decision this is
divided by the stage gain of 64 before it reaches the converter input, which
gives about 0.01 mV there.

Tap selector timing and ladder
------------------------------

Command: ``python3 -m tafcyc.tapsel_bubbles tt``, folder
build/tapsel_bubbles/tt_all. The timing deck puts the fourteen comparators,
the ladder and tapsel together, with the S/H output at +140 mV through 300 ohm
and 1 pF a side, and coupling capacitors of 0.6 pF whose bottom plates follow
VSH until the strobe. Three strobes are run: FORCE low, FORCE high, FORCE low.

==================================================  ==========
Figure (tt)                                         Value
==================================================  ==========
decided level (ideal 9, comparator 9 fired)          10
strobe to tap switch, FORCE low (third strobe)       3.29 ns
strobe to tap switch, FORCE high                     3.23 ns
difference                                           0.06 ns
strobe to tap switch, first strobe after power-up    3.47 ns
SEL held after the strobe falls (until next word)    17.3 ns
ladder total                                         3.05 kOhm
worst ladder node error 1.5 ns after the switches    13.5 mV
worst bus error 1.5 ns after the switches            15.4 mV
bus differential error 1.5 ns after the switches     1.7 mV
==================================================  ==========

FORCE closes the mid tap at the same time as a normal decision closes its
tap, and SEL is unchanged by it. SEL now holds from the decision to the next
word, far beyond the 1 ns after the phase edge that the sequencer needs. No
tap was closed 0.5 ns before any strobe. Note that the taps open about 1 ns
after the strobe falls, so if the bottom plates start sampling VSH at the
phase edge, a tap and VSH are connected for that time.

The ladder misses its 0.2 mV recovery by far. The error is the comparators'
strobe kick on the ladder rather than the coupling capacitor charge, and it
is mostly common mode.

One-bubble words
----------------

The same command then runs the 240 clean, one-bubble and forced words through tapsel
alone. That deck had not finished when this record was written, so the
one-bubble result for the present tapsel is still open. The earlier tapsel,
with SEL dropping at the reset, passed all 240 words at tt.
