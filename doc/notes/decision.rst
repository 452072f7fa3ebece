Decision path notes
===================

The decision path is fourteen dynamic comparators on the S/H output, the
reference ladder, and tapsel, which turns the comparator word into one even tap
a side and the one-hot SEL[14:0] for the sequencer. These notes keep the design
failures met on the way, each with its cause and fix. Measured results are in
the runs record of the decision path.

Comparator offset above 6 mV at typical
---------------------------------------

The first comparator gave an offset sigma of 6.6 mV at typical over 30 samples,
but only 3.6 mV at slow. We split the mismatch by switching it off (mm_ok=0) on
all but one group of devices. Over 12 samples the input pairs alone gave 4.6 mV
and the regenerative latch alone 4.3 mV. A 5 mV shift on one latch NMOS gate
moved the trip point by 2.6 mV, and on one latch PMOS gate by 3.6 mV, so the
gain ahead of the latch is only about 1.5 to 2. At slow it is higher because
the latch NMOS turns on later.

Making the latch larger at the same length made things worse (8.4 mV with the
latch four times wider). The wide PMOS latch pair loads P and Q and lowers the
integration gain faster than it lowers its own mismatch. The fix was to give
only the NMOS latch pair more area (4u/0.5u) and to double the input devices'
area by width (16u/0.6u). Widening at L = 0.6u rather than lengthening keeps
comparator 7's decision time at slow, which grows roughly with L squared in
weak inversion. Over 12 samples this gave 4.3 mV at typical.

Note that the kit's mismatch model also draws a fixed 2 nm sigma on L and 4 nm
on W for every device, whatever its size. It is small for L = 0.5u and up but
matters for any matched device at minimum length.

Comparator memory
-----------------

The bisection in the offset bench ended in a run of equal decisions, next to a
0.5 mV grid point, in most samples, because the trip point moved towards
repeating the last decision. The test-mode tester cannot live with that. It
finds comparator 7's trip points after a previous decision on the other side of
the threshold, and 1 mV of shift there moves its gain estimate by about 3 %.
benches/comp_memory.sp gives the comparator a decision 29 mV or 0.8 V away,
one or two phases earlier, and then bisects the next trip point to 2 uV with
the S/H output settling through 1.5 ns. We count the memory against 20 uV.

Two things carried the previous decision. The first was the output stage. The
midpoints OPM and ONM of its PMOS stacks float during the reset, and they kept
a level set by the last decision. Through the gate capacitance of the stacked
PMOS that level unbalanced X and Y at the next strobe, by a few hundred
microvolts at the latch. With a 0.8 V decision two phases back, and the
preamplifier itself fully recovered, the trip point still moved by 0.18 mV at
slow. OPM, ONM and the latch tail LTAIL now have reset NMOS on CLKB like P, Q,
X and Y, and that case dropped to 0.

The second was the preamplifier's output pole of about 2.2 ns (68 kOhm on
an estimated 32 fF). The preamplifier lags the S/H output, which is itself still
settling, so 14 ns after a 29 mV step part of the old input is left. With the
output stage fixed this gave 73 uV at tt and 124 uV at slow. Most of the 32 fF
were the 16u cascode drains, the load resistors' own parasitic and the latch
input gates. The cascodes are now 6u wide, the loads 41 kOhm and the tail
20 uA in place of 12 uA, which keeps the output common mode and the gain and
brings the pole near 1 ns. The memory is now a few microvolts at every corner
(see the runs record). The tail current costs power, and the small capacitance
costs noise (see below).

Offset bench strobe
-------------------

The first bench held the strobe high for 22 ns and low for 3 ns, which is not
what clkgen makes. The strobe is now high from 15 ns to 0.3 ns after the next
phase edge, through 200 ohm, and the comparator outputs drive the tapsel gates
they see in the converter.

SEL dropped with the reset
--------------------------

In the first tapsel, SEL was gated by the same fast-falling word-valid signal
as the taps, so it fell a few gates after the strobe. The sequencer captures
SEL at the phase edge and needs it for at least 1 ns after that edge. SEL now
comes from a level latch (sg13g2_dlhq_1) that is transparent while every
comparator output is valid and holds through the reset until the next word.

The latch input waits for a delayed copy of the valid signal (ALLLATE), so a
new word first clears SEL for one delay cell and then sets it. On the reset the
latch closes while its input still holds the old level, because the decoder
inputs are held for one dlygate4sd3 after the comparators reset.

Note that before the first strobe after power-up the SEL latches hold
whatever the operating point gave them (all ones in simulation), so SEL is
not one-hot until the first word.

Tap race on the reset
---------------------

The draft relied on the valid path being two gates faster than the decoder when
the comparators reset, so that no wrong tap flickers. That is a margin of about
50 ps at fast. Each thermometer input is now the OR of the comparator output
and a delayed copy of it, which holds the decoder for a full delay cell while
the taps open.

Bubble run time
---------------

The one-bubble run took 22 minutes of CPU at typical with 6 ns slots. The slots
are now 4 ns, which still leaves 3 ns for the word to settle. The check at the
reset now expects no tap and the previous SEL, since SEL holds.

FORCE changed the tap at the phase edge
---------------------------------------

The sequencer changes FORCE at a phase edge, and the strobe falls at or a
little after that edge, so the last word is still valid when FORCE moves. In
the first timing run the mid tap replaced the decided tap for about 0.4 ns
right at the edge, while the bottom plates were already sampling again. FORCE
is now latched (sg13g2_dlhq_1) while the comparators are reset and held
through each word, so it only acts on the next decision.

Systematic offset from kickback
-------------------------------

At fast the offset bench gave a mean trip point of about +21 mV at comparator
13, with several samples past the old +32 mV bisection range. With the input
source at 1 ohm in place of 300 ohm the same nominal comparator moved to below
-32 mV. The offset is set by the strobe kick: the tail steps from about 0.75 V
to VDDA, and the strong device on each side is driven by a different source,
the input on one side and the ladder on the other. The wider input devices
made this worse. This is not fixed yet. The bisection now spans +-64 mV so
that the figure is measured rather than lost. A fix has to make the kick seen
by the input and reference gates alike (a reset of the tail near VDDA, or
matched decoupling of the ladder taps), and it must be checked against the S/H
output impedance, which is low at high frequency.

Ladder disturbed by the comparators
-----------------------------------

With the fourteen comparators on the ladder, a ladder node was 33 mV off when
the tap switches closed and still about 10 mV off 1.5 ns later. Most of that
is common mode, because every comparator kicks the ladder the same way, and
the differential error on the bus pair was about 0.6 mV at that time. The
tap switches closed 3.3 ns after the strobe at typical, which leaves less
settling time than planned. Both are open.

Tap selector rebuilt at transistor level
----------------------------------------

The tap selector built from kit cells had 1318 transistors, about half of the
whole converter, and took about 2 ns from the last comparator output to the tap
switch. It is now hand-written static CMOS with 449 transistors, 60 of them in
the tap switches. The decoder works on both comparator rails: level k is chosen
by OP(k-2), ON(k+1) and the pair k-1, k disagreeing, which is the edge of the
majority-of-three thermometer. A comparator in reset drives neither rail, so a
partly resolved word can only pull down the level of the final word. This
replaces the global valid gate, the delay cells that held the word through the
reset, and the FORCE latch. SEL comes from a set and clear latch per level, set
by its decoder output and cleared by a short pulse when the next word has a
level.

We checked the claim that no wrong tap moves by resolving the comparators of
every bubble word in a scrambled order, up to 0.6 ns apart, and by flagging any
other switch gate that moves a quarter of the supply.

Forced mid tap late
-------------------

In the first cut the forced mid tap closed 0.20 ns after a decided tap at
typical and 0.18 ns at slow. A decided level needs one gate after its decoder,
while the forced tap needs the OR of all levels (DONE) and a NAND with FORCE
before the mid tap's own gate. DONE was a single wired OR of fifteen 1u PMOS,
and most of its capacitance was their drains. We split it into three wired ORs
of five 3u PMOS, which the NAND with FORCE takes in one gate, and widened that
NAND. The skew is now 0.05 ns at fast, 0.07 ns at typical and 0.12 ns at slow.

The forced tap also opened late, 0.95 ns after the comparators reset at slow
against 0.25 ns for a decided tap, because DONE was pulled down by a 0.4u NMOS
and MIDX rose through three 1.5u PMOS in series. The bubble deck's resets are
1 ns long, so every forced word at slow began with the mid tap still closed.
With 0.8u pull-downs on DONE and 3u PMOS in MIDX it opens after about 0.7 ns.
The 0.8u pull-downs still lose clearly against the 3u pull-ups of DONE. The
extra capacitance moved the forced close at slow from 0.10 ns to 0.12 ns after
a decided tap.

FORCE is no longer latched
--------------------------

FORCE goes straight to the tap drivers. It has to change only while the
comparators are reset, otherwise the closed tap is swapped during the word.
Note that the sequencer changes FORCE at the phase edge that ends the third
decision, about 2 ns before the strobe falls, so in the conversion where the
test mode starts or stops the third decision's tap moves to or from the mid tap
for that time. The third residue is not amplified, so the code is not
affected.

SEL after power-up
------------------

The SEL latches come up in whatever state the operating point gives them, so
SEL is not one-hot until the first word has been decided. DONE is pulled low
while comparator 7 is reset, so the first word still makes the clear pulse.

SEL not cleared at slow
-----------------------

The first SEL latch was ratioed: a 1u set PMOS against a 0.3u/0.5u clear NMOS,
so that the chosen level survives the clear pulse. At slow the clear NMOS only
pulled SEL down to about 0.5 V within the pulse, the keeper pulled it back, and
SEL filled up with every level that had been chosen. The clear path is now a
0.5u NMOS on the pulse in series with a 0.5u NMOS on EB(k), so it only acts on
levels that are not chosen and never fights the set PMOS. This costs one
transistor a level.

Shared FORCE PMOS lifted a tap gate
-----------------------------------

The fourteen NOR gates that make GN(k) share one PMOS on FORCE, whose drain is
RUN. With FORCE high, RUN floated at the supply, and in the first forced word
the decided level's PMOS shared that charge onto its GN, which rose by more
than a quarter of the supply while the mid tap was closing. RUN is now pulled
low by a 0.5u NMOS on FORCE.

Bubble slots too short for the bus
----------------------------------

With the comparators resolving up to 0.6 ns apart, the bus had less than 2 ns
to settle within a 4 ns slot, and many words missed the 2 mV bus check by 2 to
13 mV. The bus time constant with the 0.5 pF load is about 0.55 ns, so a step
across the whole ladder needs about 3 ns. The slots are 6 ns again.


Strobe kick on the S/H output
-----------------------------

In the whole converter the fourteen comparators lifted the S/H output by 50 mV
to 100 mV in common mode at every strobe. The input pairs' common source was
switched off in reset and sat at about 0.75 V, then jumped to near VDDA when
the strobe turned the tail on, and the input devices' gate capacitance carried
that step onto VSH and the ladder taps. Comparator 13 decides on VSHN against
its REFN tap alone, so a common-mode shift dCM moves its threshold by about
2 dCM, which pushed the first decision a level short near full scale. The same
kick set the +21.6 mV mean offset seen at fast.

The comparator is now two stages. The dual pairs form a static preamplifier
with a tail current source that never switches, diode loads and a
cross-coupled pair of half their strength, so neither the tail nor the drains
of the input devices move at the strobe. The dynamic latch stage with its switched
tail sits behind it, and its kick lands on the preamplifier outputs, which
are low impedance and reach the inputs only through the input devices'
overlap capacitance. Each comparator makes its own bias from an rppd and a
PMOS diode, since the port list has no bias input. About 18 uA flows all the
time at tt (4 uA reference, 12 uA tail, two 1 uA bleeds).

The first cut of the two-stage comparator still kicked VSH by 5.4 mV and the
ladder taps by 24 mV. At a large input the side of the preamplifier without
input current was held near ground by the cross-coupled pair and floated, and
the latch tail, which rose by a full volt from the grounded latch gate,
coupled straight into it. A 1 uA bleed into each preamplifier output, 37 fF
of cap_cmim on each of them and a latch input pair of 2u/0.2u instead of
4u/0.3u brought the kick to 1.3 mV on VSH and 5.6 mV on the ladder at tt.

Preamplifier loads set the offset
---------------------------------

With 1.5u/1u diodes and 0.9u/1u cross-coupled devices the two-stage comparator
gave 7.9 mV sigma at tt over 30 samples. The loads carry the same current as
the input devices but sit in moderate inversion on a tenth of the area, so
their threshold mismatch, scaled by gm_n/gm_p of about 0.6, came to more than
the input pairs' own share. Diodes of 2u/2u and cross-coupled devices of
1u/2u lower both the mismatch and that ratio, which gave 5.4 mV with a mean of
0.3 mV.

Slow recovery with cross-coupled loads
--------------------------------------

The cross-coupled pair beside the diodes raised the preamplifier gain to about
4.5, but after a large step the idle output sat near ground, held there by the
cross-coupled device, and was recharged only by the difference of two small
currents. After a step from +800 mV to 5 mV past comparator 13's threshold, or
from -450 mV to 5 mV past it, the next decision was still wrong. Plain diode
loads recovered but let the latch offset through (9.3 mV at tt).

The loads are now rppd resistors to ground. A resistor recovers linearly from
any step, and its drop (0.15 V to 0.5 V) sets the gain at the load drop over
n Ut, which is higher than the diodes gave. Cascodes between the pairs and the
loads keep the latch kick off the input and reference gates. The latch input
pair went from 2u to 4u so that P, Q, X and Y charge within about 0.4 ns at
slow. With that and the faster preamplifier (see the comparator memory above)
comparator 13 decides within 1.42 ns to 1.48 ns at slow, where it took 2.1 ns.
We have not split the gain between the two changes.

Power over 50 uW at fast
------------------------

With the 20 uA tail and a 4 uA reference branch (1:5) the comparator took
49.7 uW to 51.5 uW at fast over the 30 offset samples (build/h_dec2/off_fast),
because the resistor-set bias grows with the lower best-case resistance and the
higher supply. The reference branch now runs at a tenth of the tail, with
twice the resistor and half the diode width, so the tail current and every
signal node stay as they were and only the reference current is halved.

Comparator 7 side-by-side runs were comparator 13
-------------------------------------------------

signoff puts a parameter given with ``--at`` ahead of the deck, and ngspice keeps
the last definition of a parameter, so ``--at comp_index=7`` was overridden by
the deck's own ``.param comp_index = 13``. Every run that was meant to be
comparator 7 in comp_offset was comparator 13 again. A parameter that a run
must be able to set can't have a default in the deck, so comparator 7 needs its
own deck or its own bench entry. It has not been rerun.

Plates that seemed never to settle
----------------------------------

The first measuring code of the timing deck took each plate's error against
the ideal level of its ladder node. The deck feeds the ladder through 5 ohm, so
with about 0.2 mA in the ladder every node sits up to 1 mV from its ideal
level, and the plates of the outer levels never came within 3 % of their
first error. The error is now taken against the node's own level at the end
of the phase.

Levels one off in the timing deck
---------------------------------

At slow the timing deck stopped on its second phase, because the level was one
below the ideal one and the code looked for the ideal tap. In that phase the
input sat 6.25 mV above comparator 0's threshold. The S/H output's common mode
dips by 13 mV right at the strobe, as resamp's plate switch gates fall, and an
outer comparator, which decides on one device a pair, sees about twice that.
Seven of seventeen decisions were one level off, always away from mid-scale.
That is within the redundancy, so the measuring code now counts such levels
(level_errors), fails a level two away or a SEL that is not one-hot, and times
the tap that was chosen. The dip itself should be taken out where it is made:
resamp's plates must be free well before the strobe at slow, which needs SMP
to fall earlier than the present 0.76 ns ahead of the strobe or the plate
release in resamp to be quicker.

Tap timing at slow
------------------

With the bootstrapped NMOS switches on levels 1 to 13 and the ladder at
2.47 kOhm, the timing deck at slow gives a plate time constant of 0.63 ns to
0.90 ns on those levels, 1.35 ns on level 0 and 0.38 ns on level 14, 0.65 ns
from the last comparator to the switch gate and taps closed 17.50 ns after the
phase edge. The plate itself follows its node within a few tenths of a
millivolt once the switch is on. The slow part is the ladder node, which the
comparators kick at the strobe and the plate and the bootstrap pull when the
tap closes. It is still 4 mV off 1.5 ns after the tap closes. This is the
first recorded attempt at these items; they stay open.

Noise against memory
--------------------

The preamplifier noise that the latch samples is the whole-band noise at PA
and QA, about the kT/C of those nodes, divided by the preamplifier gain. A .noise
run on comparator 13 at tt gives 386 uV rms at the input for the present
comparator, 260 uV for the 68 kOhm version and 231 uV for the committed one
with cross-coupled loads, all against 0.1 mV. Taking out the memory needed a
small capacitance on PA and QA, which raises this noise, and adding capacitance
brings the memory back. More gain at the same capacitance would help both, but
the loads' drop is already near the headroom of the cascodes at slow. This is
open.

The noise analysis in comp_kick does not run. Its operating point after the
transient fails with too many iterations, so that deck ends in an ngspice error.

Comparator 13 off by 1.75 mV in the kick deck
---------------------------------------------

With the fourteen comparators on one ladder and one S/H source, nominal
comparator 13 trips 1.75 mV below its threshold at tt with the present
comparator, against 0.02 mV with the earlier one. The faster preamplifier
follows whatever the others' kick and resamp's plate release put on VSH and
the ladder near the strobe more closely. This has not been traced further.

Bubble run fails from power-up
------------------------------

At tt the bubble run's first run, which starts from the operating point, came
up with SEL(1) and SEL(11) set. SEL(11) stayed set for six words, levels 6 to 9
never showed on SEL and later words read one level off. The other fourteen runs
had a single failure, a tap gate of level 1 moving by a quarter of the supply
while a word resolved. The cause is open. A reset of the SEL latches and of the
decoder's EB nodes while comparator 7 is in reset, or a defined start-up level,
is the first thing to try.

