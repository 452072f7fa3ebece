Decision path runs outside CI
=============================

These runs were made with `signoff sim` from the project root, on the
schematics. The comparator figures are from the two-stage comparator (static
dual-pair preamplifier, then the dynamic latch). The tap selector figures
further down were taken with the earlier single-stage comparator, whose strobe
kick is in them, and have not been rerun.

Comparator offset
-----------------

Command: ``signoff sim signoff/tafcyc.toml comp_offset --corner CORNER`` with
30 fixed-seed samples (folders build/cmp_off2_CORNER). Some of these samples
ran before 2 fF to 4 fF of wire estimates were added to the cell. The
bisection spans +-64 mV (first step 32 mV, 13 strobes) and the strobe is high from 15 ns to
2 ns after the next phase edge. Each output drives three decoder gates, and
comparator 7 also the NOR gate of the tap selector.

============  ==========  ==========  ==========  =============  ==========
Corner        Comparator  Sigma (mV)  Mean (mV)   Decision (ns)  Power (uW)
============  ==========  ==========  ==========  =============  ==========
tt            13          5.40        0.33        0.96 to 1.01   25.9 to 26.9
slow          13          5.04        0.79        1.96 to 2.10   16.4 to 17.2
fast          13          6.37        -0.21       0.67 to 0.70   38.7 to 40.0
============  ==========  ==========  ==========  =============  ==========

The comparator meets the 6 mV limit at tt and slow and misses it at fast by
0.37 mV. The mean, 21.6 mV at fast with the single-stage comparator, is gone.
The decision time budget is 1.5 ns at slow, and comparator 13 takes 2.1 ns
there. Comparator 7 has not been rerun at slow.

Decision is the time from the strobe
to the output at 2 mV overdrive, and power is per comparator at 40 MHz, of
which about 18 uA at tt is the static preamplifier and its bias.

Noise was not simulated with .noise. The preamplifier works in continuous
time, so a hand estimate takes the white noise of the input devices and loads
(about 3e-16 V^2/Hz at the input, with gm = 0.17 mS a side) over the noise
bandwidth of its output pole (1/(4 tau) with tau near 3 ns). That gives about
0.16 mV rms at the comparator input, and the latch adds little behind a gain
near 4.5. In the third decision this is divided by the stage gain of 64
before it reaches the converter input.

Comparator kick
---------------

Command: ``signoff sim signoff/tafcyc.toml comp_kick --corner CORNER`` (``make comp-kick``).
The figures below were taken with the same deck from a copy of the configuration that listed it
(folders build/cmp_kick2_CORNER, and build/cmp_kick4_tt with the wire estimates). The deck puts the
fourteen comparators on the ladder (0.85 V and 0.35 V through 5 ohm) and the
S/H output as a source through 150 ohm with 1.5 pF a side at 0.6 V. Ten
strobes are run: one at 0 V, one at -406.25 mV, and eight that bisect
comparator 13's trip point. The common-mode kick is the worst excursion of VSH
from 0 to 2 ns after any strobe, the ladder kick the worst excursion of any odd
tap from 0 to 4 ns.

===========================================  ======  ======  ======
Figure                                       tt      slow    fast
===========================================  ======  ======  ======
kick_cm_mv (VSH common mode, mV)             1.29    0.91    1.86
ladder_kick_mv (worst odd tap, mV)           5.67    4.42    7.12
comparator 13 trip point (mV, ideal 406.25)  406.27  406.27  406.27
power a comparator (uW)                      25.7    16.4    38.0
===========================================  ======  ======  ======

The single-stage comparator kicked VSH by 50 mV to 100 mV in the whole
converter and the ladder by 40 mV at tt and 73 mV at fast.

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

===========================================================  ======  ======  ======
Figure                                                      tt      slow    fast
===========================================================  ======  ======  ======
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
===========================================================  ======  ======  ======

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
