Whole converter
===============

The top level (cells/tafcyc.spice) joins the leaf cells as the plan draws them. The sequencer runs
in Icarus through ngspice's d_cosim. Its inputs pass through adc_bridge devices and its outputs
through dac_bridge devices, and clkgen retimes every phase enable on CLK, so no ideal element
drives a switch. The benches adc_levels and adc_overrange include the top level and give the
d_cosim model card, because the path of the compiled sequencer depends on where the project is.

Design failures met
-------------------

Registered trim shorted onto the TRIM pins. The first top level named the sequencer's registered
trim trim4..trim0, and the pins TRIM4..TRIM0. SPICE names ignore case, so the dac_bridge outputs
drove the pins against the bench's 1 kOhm ties (1.2 mA from VDDD at the operating point). The
registered trim is now code4..code0.

Sequencer clocked twice an edge. With two input thresholds (0.4 and 0.6 of VDDD) an adc_bridge
passes X while its input is between them, and Verilog counts 0 to X and X to 1 as two rising
edges. The phase counter stepped by two on every CLK edge, so DV came every second clock and the
phases skipped P0 and P2. The bridges now have one threshold at half of VDDD.

Simulation time. The whole core has about 2000 PSP transistors, over half of them in the kit
cells of tapsel and clkgen. With the default solver and reltol = 1e-4, 50 ns took 235 s of CPU
(3500 time points, 12 ms of device evaluation an iteration). KLU cut the matrix factor time by a
factor of ten and reltol = 1e-3 halved the time points, which gives about 2 s of CPU per
simulated ns. All sixteen levels in one run would still take over an hour, so adc_levels runs two
halves of eight levels side by side. To save time, the sequencer's reset now leaves it in the last
phase, so the first edge after reset starts a track phase rather than a decision, and each half
runs one warm-up conversion before its levels instead of two. The circuit has then run a whole
conversion from its operating point, which is the state that the levels need.

Operating point. The DC operating point fails gmin stepping and is found by source stepping in
about 40 s. The transient operating point alone (optran with no stepping) stopped with a time
step too small.

Codes lost near full scale. The first run at tt missed by 32 LSB at both ends of the range, and
the overrange inputs gave 32 and 479. The fourteen comparators kicked the S/H output up by 50 mV
to 100 mV in common mode at the strobe, because the common source of their input pairs jumped to
the supply. An outer comparator decides on one device a pair, so it trips where one S/H output
crosses its tap, and a common-mode shift moves its threshold by twice the shift. Near full scale
the first decision came out a level short and the residue left the redundancy range. The
comparator now has a static preamplifier whose tail never moves (kick below 2 mV at every corner,
doc/runs/decision.rst), and the S/H common-mode feedback was rebuilt to hold the common mode within
about 5 mV at the strobe (doc/notes/sh.rst). The same run then gave 13 LSB at tt and 0 LSB of
overrange error.

Gain shortfall. With the kick gone, the codes at tt fell short in proportion to the input: 13 LSB
at the ends of the range, which is 5.1 % of 255 LSB (an earlier note divided 13 LSB by 499 mV and
gave 2.6 %). A cut deck of two conversions with the inner nodes saved showed the cause. The S/H
output steps at every phase edge, the step couples through resamp's coupling capacitors onto the
amplifier's gates, and the 1u/0.13u gate-hold switches pulled the gates back with about 4.4 ns.
At release the gates still carried about 4 % of VSH, so every residue was formed from a VSH about
4 % low. resamp_trim could not see it, since each of its runs started from DC tracking. The hold
switches are now four times wider with an equalising switch between the gates, and every
resamp_trim run starts from the S/H's phase-edge step and prints the gate's leftover at release
(5 ppm to 12 ppm, doc/notes/resamp.rst). The same cut deck of three levels (+498.5 mV, -300.3 mV and
+90.5 mV) with the present S/H and resamp then gave codes 511, 102 and 302 at tt and at fast, the
ideal codes, and 510, 99 and 299 at slow, where the old tap switches were still in the deck.

Comparator memory. The test-mode tester finds G from the inputs where comparator 7's first and
second decisions change. On the whole core the second decision tripped 1.2 mV off its threshold and
the first one about 5 mV off, depending on what the comparator had decided a phase or a conversion
before. That shift changes sign with the reference polarity, so it does not cancel in G. The
comparator must forget its previous decision to about 20 uV referred to its input; see
doc/notes/tester.rst and doc/notes/decision.rst.

Simulation accuracy and cost. A cut deck of the whole core (a warm-up conversion and -300.3 mV
twice, tt, the cells of the first corner work; build/lead/tmax) was run four ways. The held values
and residues at the end of each phase, against reltol = 1e-4 with a 100 ps step limit:

===========================================  ==========  =============  ======  ============
Run                                          first res.  second res.    codes   CPU
===========================================  ==========  =============  ======  ============
gear, reltol 1e-4, 100 ps limit (reference)  89.436 mV   216.613 mV     101     820 s
gear, reltol 1e-3, 100 ps limit              89.445 mV   216.736 mV     101
gear, reltol 1e-3, 0.5 ns limit              89.323 mV   215.890 mV     101     409 s
trapezoidal, reltol 1e-3, vntol 10 uV        89.480 mV   217.054 mV     101     301 s
===========================================  ==========  =============  ======  ============

Every setting gives the same codes, and the residues agree within 0.4 %, which is a few thousandths
of an LSB at the input after the third decision. adc_levels and adc_overrange therefore run with
the trapezoidal rule, vntol = 10 uV and abstol = 0.1 nA, a quarter cheaper. Device evaluation takes
85 % of the time, about 5.6 us for each PSP transistor an iteration, so the cost follows the
transistor count.

With resamp extracted the core has about 2600 PSP devices, since the extraction gives every finger
its own device. A profile of nine clocks at tt (rusage in ngspice) showed 3576 time points of which
940 were rejected, 3.8 iterations a point, and 90 % of the time in loading the matrix. Most of the
points are spent on the truncation error of the small device charges, which ngspice bounds by
chgtol (1e-14 C by default). A second cut deck (a warm-up conversion and the levels -499.5 mV and
-433.1 mV, 13 clocks, tt) was run with the trapezoidal settings above and three values of chgtol:

======================  =============================  ========  ==========  =========
Setting                 held values against the first  codes     power       CPU
======================  =============================  ========  ==========  =========
trapezoidal, 1e-14      (reference of this table)      1, 34     4.9265 mW   261 s
trapezoidal, 1e-13      33 uV to 104 uV                1, 34     4.9283 mW   141 s
trapezoidal, 3e-13      80 uV to 175 uV                1, 34     4.9313 mW   139 s
trapezoidal, 1e-12      not compared                   no DV     not read    89 s
gear, 1e-13             53 uV to 216 uV                1, 34     4.9263 mW   167 s
======================  =============================  ========  ==========  =========

The held values are read in the flat part of each phase, before the strobe. At 1e-13 the first
held value and the first residue move by at most 55 uV referred to the input, 0.03 LSB, and later
residues by that times 8 per cycle, as they should. The trapezoidal rule at 1e-13 then stopped on a
time step too small twice at slow (the half from level 8 at 192 ns, and the half from level 0 at
12.5 MS/s at 334 ns), and so did chgtol = 5e-14 with a 0.25 ns step limit at the second place,
while gear at 1e-13 ran through both. adc_levels, adc_overrange and trim_testmode therefore run
with gear and chgtol = 1e-13, about 35 % cheaper than before. Should a half of adc_levels still
stop on a time step too small, it is run again with the default chgtol and the first log is kept.
The tester's crossings are bracketed from decisions made with the same settings as its reference
conversions, so a fixed error of this size moves both alike.

Reference drop. At tt five of the sixteen levels read one code away from mid-scale (-433, -367 and
-300 mV one low, +366 and +432 mV one high; build/h_sheet/levels_tt). Cycle by cycle, the bottom
plates settle to -311.13 mV for level -5, not -312.5 mV. The benches feed VREFP and VREFN through
5 Ohm each, and the ladder's 2.27 kOhm draws about 0.22 mA, so the ladder spans 0.4978 V and every
level is 0.44 % short. The residue then carries 0.44 % of the level, up to 0.7 LSB at the ends of
the range. The model takes its ladder from the same deck with the same 5 Ohm
(benches/ladder_taps.sp), which brought the model's rms difference from the transistors at tt from
0.559 LSB to 0.354 LSB on the same run. A user who drives the reference pins from a source of
several ohms sees the same gain error; the datasheet gives the reference load.
