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

Comparator memory of about 0.25 mV
----------------------------------

The bisection in the offset bench ended in a run of equal decisions, next to a
0.5 mV grid point, in most samples. Strobing a fixed +50 mV or -50 mV before a
test input showed why: the trip point moves by about 0.25 mV towards repeating
the last decision. This is small against the redundancy and it is counted in
the offset figure, which is what a conversion sees. It has not been traced to
one node yet.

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
