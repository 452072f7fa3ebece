Test-mode trim search
=====================

The tester finds the stage gain from comparator 7 alone and sets the trim pins. With TEST high the
sequencer forces the mid tap, so the first residue is G times the held input, and D[1:0] carries
comparator 7's first and second decisions. The tester finds the input v1a at which D[0] changes
and the input v2a at which D[1] changes, swaps VREFP and VREFN, which moves comparator 7's
threshold from +31.25 mV to -31.25 mV and leaves the mid tap where it was, and finds v1b and v2b.
Then G = (v1a - v1b)/(v2a - v2b), in which the comparator's offset, its reference gain, the ladder
span and the S/H gain all cancel. The first-decision crossings do not depend on the trim, so they
are found once.

The search over codes is the one in ``tafcyc/trim_tester.py``: G at code 16, then the code that the
nominal step of 0.3 % predicts, then the measured slope between the last two codes, at most three
refinements, every code clamped to 0..31, and the better of the final code and its neighbour.

In simulation
-------------

``trim_testmode`` runs the whole core in one transient in ngspice's pipe mode. Before each
conversion the transient is stopped a tenth of a clock ahead of the edge that starts it, where the
sequencer takes TRIM and TEST, and the tester moves the input, the trim pins, TEST and the
reference with ``alter`` and resumes. The input source has a 1 ns filter, so the steps it makes are
real edges, and the S/H is off the input at that time.

A whole conversion costs 80 s of CPU or more under load, so the tester cannot afford a plain
bisection. Each
crossing is bracketed by two decisions, 2 x 3 uV apart for the second decision and 2 x 15 uV for the
first. Together these brackets can move G by at most 0.13 %, less than half a trim step. The next
input is picked from the S/H output that the decision was made on, which the tester reads from the
waveform: the trip point in S/H volts lies between the largest held value decided low and the
smallest decided high, and a line through the held values maps it back to an input. The trip point
of the second decision, in S/H volts, does not change with the code, so after the first code the
guess is usually good enough that two conversions close the bracket. Only decisions bound a
crossing, so the result is what a tester on silicon would find with the same brackets.

The code of least gain error comes from normal conversions (TEST low) at the corner. An input of
90.5 mV gives d1 = 1 with a first residue of +28 mV, and then d2 = 4 with a second residue of
-26 mV, so one conversion gives the stage gain from the two residues with the output offset
cancelled. The gain is taken at the code found and its neighbours, and further out until the best
code has a worse code on each side.

The bench reads D[1:0] at every DV and fails if they disagree with comparator 7's decisions as the
waveform shows them. Its measure names must differ from every node name, since ngspice's
``v(name)`` reads a vector of that name when one exists, and a measure makes one.

Design failures met
-------------------

Three-phase test conversions. To save a quarter of the CPU time, the sequencer was first made to
end a test conversion after the second decision. Pair B is then not reset in P3, so in P0 it parks
around the op-amp holding the last residue, about 31 mV near a crossing. The next held input came
out about 0.18 mV low after a park at +31 mV and close to right after a park at 1 mV, a memory of
about 0.5 % of the previous residue, which changes sign with the reference polarity and would not
cancel in G. Test conversions are four phases again, so P0 always parks on the reset pair B as in a
normal conversion.

Comparator 7 remembers the last decision. The first run of the tester on the whole core (tt, the
cells before the corner work, ``signoff sim signoff/tafcyc.toml trim_testmode --corner tt``) found
the second-decision crossing at a held S/H output of 32.47 mV, 1.2 mV above the threshold, after
ten conversions. The first decision's trip point then lay near 25.8 mV, 6.7 mV lower, when the
conversion before had a third held value of about 0.83 V (the S/H at its limit, since the third
held value is G squared times the input in test mode). After a conversion whose third held value
was 0.25 V, 28 mV was still decided low. The static preamplifier's output pole of about 3 ns does
not forget the previous decision's input within a phase, and its cross-coupled loads recover
slowly from a large one. The shift follows the sign of the previous decision, so it changes sign
with the reference polarity and does not cancel in G: a shift of 1 mV in the second decision alone
moves G by about 3 %. For the test mode the comparator must forget the previous decision to about
20 uV, referred to its input. The tester then spent twelve conversions on the first-decision
crossing without a bracket of 30 uV and stopped. This is open, listed in signoff/pending, and
belongs to the comparator.

Second run, with the rppd-loaded preamplifier (tt, ``signoff sim signoff/tafcyc.toml trim_testmode
--corner tt --out build/lead/trim_tt``). The second decision now trips at a held value of 31.04 mV,
0.21 mV below its threshold, and its bracket closed to 6 uV in eight conversions. The first
decision still came out high at every held value from 30.4 mV down to 28.7 mV, and low only at 27.5
mV and below, so the two decisions of one comparator still trip about 3.5 mV apart. The run was
stopped after seventeen conversions. A conversion cost about 110 s of CPU.

Third run, with the comparator that forgets and resamp extracted (the CI run of this revision,
``build/signoff/tafcyc/spec/trim_testmode/CORNER``, with a budget of ten conversions). At every
corner the tester spent all ten conversions on its first crossing, the second decision at code 16
with the reference as is, and stopped without a bracket of 6 uV. The held values show why the seed
was poor: in test mode the second held value is about 7.97 times the first plus 6 mV, so the
crossing lies near 3.2 mV at the input rather than at 31.25 mV / 8, and the bracket had to be
widened five times before the first decision below it. The conversions cost 25.7 and 26.1
CPU-minutes at tt and slow, about 150 s each.

Fourth run, at tt with the trapezoidal settings of adc_levels and chgtol = 0.1 pC, the held value
read 0.2 ns ahead of the strobe, and seeds from comparator 7's preamplifier (the bench's command run
by hand with the header and extracted netlist of an adc_levels run at tt, budget raised to 30
conversions). A conversion cost 42 s of CPU, and the 30 took 20.95 CPU-minutes. The first
second-decision crossing closed after 9 conversions, at a held value of 30.3 mV, and the first
first-decision crossing after 10 more, at 28.2 mV. With the reference swapped, the second decision
trips near -27.3 mV, and 11 conversions left it 11 uV wide, so the run ended without a code. Three
things cost conversions:

* The held value scatters by some tens of microvolts from one conversion to the next at nearly the
  same input, while the decisions stay in order of the input. A narrow bracket is therefore halved
  in the input. Read on the strobe edge, as before, the held value jumped by up to 1.2 mV, because
  the latch kicks VSH there and the reading depended on where the time steps fell.
* The preamplifier output at the trip is not zero, and it differs with the decision and the
  reference polarity (+6.1 mV and +2.5 mV for the second and first decisions, about -5 mV for the
  second with the reference swapped). The tester learns it for each of the four cases from their
  first crossing, which is a plain bisection of about nine conversions, and later codes then close
  in two to four.
* The two decisions trip 2.1 mV apart in held volts, so one does not seed the other.

In the CI run of this revision (resamp with the hold clock mended and 10.1 um loads, 18
conversions) the second-decision crossing at code 16 closed after 8 or 9 conversions at every
corner, near 3.76 mV, 3.96 mV and 3.62 mV of input at tt, slow and fast, and the first-decision
crossing was still open when the budget ran out. The runs took 17.2, 17.6 and 17.8 CPU-minutes.

On a behavioural core with these properties (tests/test_trim_testmode.py) the whole search finds
the best code, or its neighbour, in 55 to 65 conversions, about three times what 20 CPU-minutes buy.

Cost
----

A conversion of the whole core took about 50 s of CPU under a full CI load with resamp extracted,
and about 82 s in the CI run of this revision (outputs near 0.4 V),
and the settings of adc_levels (gear and chgtol = 0.1 pC), so 18 conversions now take 24 to 25 CPU-minutes a corner and CI misses its own budget
(listed in signoff/pending). The tester stops after
18 (``MAX_CONVERSIONS``) and after 12 on one crossing (``MAX_TRIES``), prints how many it ran and
its CPU time, and gives the row no figure. The search needs about three times that, so
trim_testmode stays open. It waits on a cheaper core (fewer devices in tapsel, clkgen and the
comparators, which hold most of the 2600 transistors) and on a comparator whose two decisions trip
at the same point.
