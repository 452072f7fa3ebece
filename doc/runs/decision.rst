Decision path runs outside CI
=============================

These runs were made from the project root, on the schematics. The comparator
figures are from the two-stage comparator (static dual-pair preamplifier, then
the dynamic latch) as it stands now.

Comparator offset
-----------------

Command: ``signoff sim signoff/tafcyc.toml comp_offset --corner CORNER --out
FOLDER -j 1``, 30 fixed-seed samples of comparator 13, on the schematic of the
present comparator (41 kOhm loads, 20 uA tail, reset output stack). The bisection spans +-64 mV (first step 32 mV, 13 strobes) and the
strobe is high from 15 ns to 2 ns after the next phase edge. Each output drives
three decoder gates. Decision is the time from the strobe to the output at
2 mV overdrive, and power is per comparator at 40 MHz.

======  ==========  =========  =============  ============  ======================
Corner  Sigma (mV)  Mean (mV)  Decision (ns)  Power (uW)    Folder
======  ==========  =========  =============  ============  ======================
tt      3.31        -0.48      0.88 to 0.92   29.8 to 31.5  build/h_dec2/off2_tt
slow    3.01        -0.38      1.39 to 1.47   19.2 to 20.5  build/h_dec2/off2_slow
fast    4.50        -0.58      0.64 to 0.67   43.8 to 46.1  build/h_dec2/off2_fast
======  ==========  =========  =============  ============  ======================

The row holds at every corner, and the comparator stays under 50 uW at every
corner. Comparator 13 decides within 1.5 ns at 2 mV overdrive at slow, where it
took 2.1 ns before. Comparator 7 was not run: ``--at comp_index=7`` does not
reach this deck (see the decision path notes), so the side-by-side runs of
``make comp-offset-slow`` are both comparator 13.

Before the reference branch of the bias was halved (same tail current and
signal path, 4 uA reference), the same command gave these, with power over
50 uW at fast:

======  ==========  =========  =============  ============  =====================
Corner  Sigma (mV)  Mean (mV)  Decision (ns)  Power (uW)    Folder
======  ==========  =========  =============  ============  =====================
tt      3.24        -0.46      0.90 to 0.94   33.5 to 34.8  build/h_dec2/off_tt
slow    2.98        -0.37      1.42 to 1.48   21.5 to 22.5  build/h_dec2/off_slow
fast    4.46        -0.57      0.65 to 0.68   49.7 to 51.5  build/h_dec2/off_fast
======  ==========  =========  =============  ============  =====================

Comparator memory
-----------------

benches/comp_memory.sp runs comparator 7 with the ladder and its decoder
load. The S/H output is a source through 1 kOhm and 1.5 pF a pin, so each
phase-edge step settles with 1.5 ns, and the strobe is high from 14.3 ns (the
earliest the plan allows) to 2 ns after the next edge. Each case runs three
phases and bisects the third decision's trip point to 2 uV. Steady repeats the
tested input in all three phases. Near puts a decision 29 mV below or above
the threshold in the phase before, far puts one 0.8 V away two phases before,
with an unstrobed phase at the threshold in between. The shift is the trip
point of the held input at the strobe, less the threshold, in uV. Nominal
devices, no mismatch.

Command: ``signoff sim build/h_dec2/comp_memory.toml comp_memory --corner
CORNER --out build/h_dec2/mem2_CORNER -j 1``, where that configuration includes
signoff/tafcyc.toml and adds the deck as a bench, since the project's
configuration does not list it.

============================  ====  ====  ====
Trip shift (uV)               tt    slow  fast
============================  ====  ====  ====
steady                        1.0   3.0   3.0
after a decision 29 mV below  3.6   7.7   7.4
after a decision 29 mV above  -1.6  -1.8  0.3
after a decision 0.8 V below  1.0   2.9   4.9
after a decision 0.8 V above  0.9   2.9   4.9
worst against steady          2.6   4.8   4.4
============================  ====  ====  ====

Against 20 uV this is met at every corner. The first runs of the same deck were
made by hand (``ngspice -b run.sp`` in build/h_dec2/mem/NAME, the deck behind
the kit's corner header and the cells, built by build/h_dec2/mem/run.sh). On
the comparator as it stood before (folder base_tt) they gave 138 uV and
-135 uV after the near decisions and 42 uV and -38 uV after the far ones at tt.
With the output stack and latch tail reset but the old preamplifier (b3_tt,
b3_slow) the near cases still moved by 73 uV at tt and 124 uV at slow, and the
far cases by 0. With the present signal path and the earlier 4 uA bias
reference (v3_tt, v3_slow, fin_fast) the worst was 4.7, 4.8 and 2.6 uV.

Comparator recovery
-------------------

A copy of the same deck with comp_index = 13 and near = 0.4, run by hand at
slow only (``build/h_dec2/mem/run.sh slow benches/comp_memory.sp rec13_slow ""
comp_index=13 near=0.4``, folder build/h_dec2/mem/rec13_slow), gives comparator 13 a decision 400 mV below or above its threshold
in the phase before, and 0.8 V below or above two phases before. The trip
point then moved by +25 uV and -43 uV, against -9 uV when steady, and by 0.05 uV
or less after the far cases. The comparator as committed could decide wrong
5 mV past the threshold 15 ns after such a step, so this is now far inside the
redundancy. The far case above puts 1.21 V across the inputs, more than the
S/H ever gives.

Comparator kick
---------------

Command: ``signoff sim signoff/tafcyc.toml comp_kick --corner tt --out
build/h_dec2/kick_tt -j 1`` (``make comp-kick`` runs all three corners). The
deck puts the fourteen comparators on the ladder (0.85 V and 0.35 V through
5 ohm) and the S/H output as a source through 150 ohm with 1.5 pF a side at
0.6 V. Eleven strobes are run: one at +406.25 mV, one at 0 V, one at
-406.25 mV, and eight that bisect comparator 13's trip point. The common-mode
kick is the worst excursion of VSH from 0 to 2 ns after any strobe, the ladder
kick the worst excursion of any odd tap from 0 to 4 ns. Only tt was run.

===========================================  ======  ===========
Figure (tt)                                  Now     Before
===========================================  ======  ===========
kick_cm_mv (VSH common mode, mV)             1.21    1.29
kick_dm_mv (VSH differential, mV)            1.68    not printed
ladder_kick_mv (worst odd tap, mV)           3.52    5.67
comparator 13 trip point (mV, ideal 406.25)  404.50  406.27
power a comparator (uW)                      29.6    25.7
===========================================  ======  ===========

Before is the earlier two-stage comparator (folder build/cmp_kick4_tt).

With nominal devices comparator 13 now trips 1.75 mV below its threshold in
this deck, where it was 0.02 mV off before (the last bisection step is
0.25 mV). The fourteen comparators share the ladder and VSH here, so this is a
systematic error that the others leave on it. It has not been traced. The deck's noise analysis did not run: its operating point
failed to converge after the transient ("Too many iterations without
convergence"), so the run is void for that figure and comp_kick fails as it
stands.

Comparator noise
----------------

The noise was therefore taken by hand from a small deck with comparator 13
alone on the ladder, in reset, at its threshold, with the same 150 ohm
sources, silent (build/h_dec2/noise_tt/noise.sp, ``ngspice -b noise.sp``,
tt only). The differential noise at PA and QA is integrated from 1 kHz to
100 GHz, since the latch samples it, and divided by the low-frequency gain.
This is an estimate of the preamplifier's share only.

=================================================  ====  ==============
Comparator                                         Gain  Noise (uV rms)
=================================================  ====  ==============
present (41 kOhm loads, 20 uA tail)                5.52  386
previous working copy (68 kOhm loads, 12 uA tail)  6.92  260
as committed (cross-coupled loads)                 3.78  231
=================================================  ====  ==============

The 0.1 mV of the plan is missed by every version. The present one is the
worst, because the smaller output capacitance that takes out the memory lets
more of the loads' kT/C through. The two items pull against each other.

Tap selector timing and ladder
------------------------------

Command: ``python3 -m tafcyc.tapsel_bubbles CORNER timing build/h_dec2/tapsel``
(folders build/h_dec2/tapsel/CORNER_timing). benches/tapsel_timing.sp puts
clkgen, the fourteen comparators, the ladder (reference sources through 5 ohm),
tapsel, resamp with its bias and the S/H output (a source through 300 ohm and
1 pF a side) together, and runs one decision a phase through levels 0 to 14
with the residue alternating between +25 mV and -25 mV, then level 9 with
FORCE high and level 9 again. The slow run stopped on a phase whose level was
one off (see below), and its figures were then taken from its data
(tapsel_timing.txt) with the present measuring code, which counts such a level
and times the tap that was chosen. Delays are to the half-supply crossing of
the switch gate (tap plus half the supply for a bootstrapped gate).

==================================================  =====  =====  =====  ============
Figure                                              tt     slow   fast   Plan
==================================================  =====  =====  =====  ============
strobe after the phase edge (ns)                    14.69  15.21  14.51  14.3 to 15.5
SMP fall ahead of the strobe (ns)                   0.70   0.76   0.70
last comparator output after the strobe (ns)        1.06   1.68   0.67
last comparator output to the tap switch gate (ns)  0.40   0.65   0.28   0.4 at slow
taps closed after the phase edge (ns)               16.01  17.50  15.38  17.4 at slow
plate time constant, worst level (ns)               1.16   1.35   1.01   0.3 at slow
plate time constant, best level (ns)                0.23   0.38   0.13
plate error left at the next edge (%)               0.03   0.09   0.02
worst ladder node 1.5 ns after the tap closes (mV)  4.60   4.07   4.67   0.2
ladder total (kOhm)                                 2.28   2.47   2.10   2 to 4
tap opens after the S/H sampling switch opens (ns)  1.46   2.29   1.02   above 0
SMP returns after the tap opens (ns)                0.52   0.40   0.51   at least 0.3
forced mid tap after the decided tap (ns)           0.15   0.21   0.11
levels one off the ideal (of 17)                    8      7      8      0
==================================================  =====  =====  =====  ============

The plate error is taken against its ladder node's own level at the end of the
phase. The ideal level is 1 mV off at the ends here because of the 5 ohm
reference sources, which the first measuring code took for settling, so that
plates seemed never to settle. The plate itself follows its node within a few
tenths of a millivolt 1.5 ns after the switch closes. What is slow is the node,
which is kicked by the comparators at the strobe and then pulled by the plate
and the bootstrap charge when the tap closes, and returns with about 0.5 ns to
1 ns. The time constant is counted from the strobe, so it includes that
recovery. At fast the plate takes about as long as at slow, which also points at
the node rather than the switch. The plan's 0.3 ns, the 0.4 ns decoder, the
17.4 ns tap closing and the 0.2 mV ladder are not met at slow. The tap opens
at least 0.3 ns before SMP returns at every corner, and after the S/H's
residue-sampling switch has opened.

Seven of the seventeen decisions at slow, and eight at tt and at fast, were one
level off. At slow they were the phases with the input 6.25 mV from the threshold of
comparator 0, 2, 4, 9, 10 or 12, always away from mid-scale, while the phase
next to comparator 6 was right. The S/H output's common mode dips by 13 mV right at the strobe,
when resamp's plate switch gates fall (about 0.8 ns after SMP at slow). A
comparator away from mid-scale decides mostly on one device a pair, so its
threshold moves by up to twice that dip. The error is well within the redundancy of 31.25 mV, but
it eats into it. The comparator's faster preamplifier follows such a dip
more closely than the old one did. The runs record of the single-stage
comparator already showed level 10 for an ideal 9 at every corner and 11 at
fast. Tap and SEL agreed in every phase, and no tap was closed before a
strobe.

One-bubble words
----------------

Command: ``python3 -m tafcyc.tapsel_bubbles CORNER bubbles build/h_dec2/tapsel``
(folders build/h_dec2/tapsel/CORNER_bubbles). benches/tapsel_bubbles.sp drives
tapsel alone, on the ladder with resamp's plates, with the 15 clean words, the
210 one-bubble words and the 15 clean words with FORCE high, 6 ns a word, in
fifteen runs of sixteen words, each run starting with the word before it.
Within a word the comparators resolve at four times 0.2 ns apart, so that any
four neighbours resolve out of order. Each word is checked for SEL against the
fired count, for exactly one switch a side at that level (the mid tap when
forced), for both buses within 2 mV of their ladder nodes, for SEL holding and
no tap through the reset, and for no other switch gate moving by a quarter of
the supply at any time in the word.

At tt, 224 of the 240 words pass, with 17 failures on 16 words. Sixteen of the
failures are in the first run, which starts from the operating point. There SEL(1) and SEL(11) come
up set, SEL(11) stays set until the sixth word that does not choose it, levels
6 to 9 never show on SEL, and from the twelfth word on SEL lags the word by one
level. Two words of that run also moved tap 13 by a quarter of the supply
while they resolved. The other fourteen runs, which also start from their
operating point but with a different first word, have one failure between
them: tap 1 moved while word 11100000000000 resolved (run 2). The power-up
state of the SEL latches and decoder is therefore not safe, and it can last
for many words. This has not been traced. Before the bootstrapped tap
switches went in, this record showed all 240 words passing at tt.

At slow, 119 of the 240 words pass. The other 121 gave 138 failures: 68 a tap
switch gate still closed in the reset, 56 another tap gate moving by a quarter
of the supply while the word resolved, and 14 the same power-up SEL failures
of the first run. No bus missed its 2 mV. The resets of this deck
are 1 ns long, where the converter resets the comparators for about 12 ns, so
the first count says that a bootstrapped gate takes more than 1 ns to let go at
slow, and the second that the bootstraps of neighbouring levels are disturbed
while the word resolves. Neither has been traced, and tapsel's one-bubble item
is not met.

Not run
-------

These were not run on the present design: comparator 7's offset (the deck
cannot be switched to it, see above), comp_kick at slow and fast, the noise at
slow and fast, the recovery run at tt and fast, the bubble run at fast and the
crossings beyond the three corners. comp_kick ends in an ngspice error in its
noise analysis, so it fails as it stands.
