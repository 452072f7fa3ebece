Decision path runs outside CI
=============================

These runs were made on the schematics (comparator with 16u/0.6u input
devices and a 4u/0.5u NMOS latch pair, and the transistor-level tapsel with its
dual-rail decoder) with `signoff sim` from the project root. Each figure is from
the schematic.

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

Command: ``python3 -m tafcyc.tapsel_bubbles CORNER`` (tt and slow, folders
build/tapsel_bubbles/tt_all and slow_all) and ``python3 -m
tafcyc.tapsel_bubbles fast timing`` (folder build/tapsel_bubbles/fast_timing).
The timing deck puts the fourteen comparators, the ladder and tapsel together, with
the S/H output at +140 mV through 300 ohm and 1 pF a side, and coupling
capacitors of 0.6 pF whose bottom plates follow VSH until the strobe. The strobe
is high from 15 ns to 2 ns after the next phase edge. Three strobes are run with
FORCE low, high and low, and FORCE moves 1 ns after the strobe falls. Delays are
to the half-supply crossing of the switch gate.

==========================================================  ======  ======  ======
Figure                                                      tt      slow    fast
==========================================================  ======  ======  ======
decided level (ideal 9)                                     10      10      11
strobe to NMOS switch gate, decided tap (ns)                1.71    4.01    1.19
strobe to PMOS switch gate, decided tap (ns)                1.81    4.17    1.26
last comparator output to NMOS switch gate (ns)             0.25    0.39    0.18
strobe to NMOS switch gate, forced mid tap (ns)             1.79    4.14    1.24
forced minus decided (ns)                                   0.07    0.12    0.05
strobe to NMOS switch gate, first strobe after power-up     1.89    4.14    1.17
SEL held after the strobe falls (ns)                        47.8    47.8    47.8
ladder total (kOhm)                                         3.05    3.30    2.79
worst ladder node error 1.5 ns after the switch (mV)        39.7    9.6     73.0
worst bus error 1.5 ns after the switch (mV)                42.6    32.7    74.4
bus differential error 1.5 ns after the switch (mV)         2.8     58.1    2.6
==========================================================  ======  ======  ======

The tap selector built from kit cells took 3.29 ns from the strobe to the switch
at typical in the same deck (with the strobe falling 0.3 ns after the phase
edge), about 2 ns of it after the comparators. The decoder now adds 0.25 ns.
SEL is unchanged by FORCE and held until the next word, which here is the end
of the run. No tap was closed 0.5 ns before any strobe.

Because the taps close about 1.6 ns sooner, the ladder is read while the
comparators' strobe kick is still on it. The worst node is 40 mV off at typical
and 73 mV at fast 1.5 ns after the switch, mostly common mode, and the
differential bus error is 2.8 mV at typical. At slow the comparators take about
3.6 ns, so the kick has mostly gone by then. The 58 mV of differential error at
slow is the forced mid tap, where both buses move 70 mV to 0.6 V through
switches that are near threshold at 1.08 V. The switches are the same size as
before.

One-bubble words
----------------

The same full runs then drive tapsel alone with the 15 clean words, the 210
one-bubble words and the 15 clean words with FORCE high, 6 ns a word. Within a
word the comparators resolve at four times 0.2 ns apart, so that any four
neighbours resolve out of order. Each word is checked for SEL against the fired
count, for exactly one NMOS and one PMOS switch gate at that level (the mid tap
when forced), for both buses within 2 mV of their ladder nodes, for SEL holding
and no tap through the reset, and for no other switch gate moving by a quarter
of the supply at any time in the word.

At tt all 240 words pass. At slow, run as an extra, every word has the right
SEL and exactly the right tap, no other gate moves and nothing closes in the
reset, but 87 words miss the 2 mV bus check at the end of their slot, by up to
54.5 mV. The bus settles slowly there because both switch devices sit near
threshold at 1.08 V, which is a matter of the switch size and not of the
decoder. A 2 mV bus at slow needs longer slots in the deck.
