Design review
=============

The plan of tafcyc was reviewed before design work by working concrete cases through it at the
worst corner. Each fault below was shown with a failing case, and the plan was fixed. No limit of
the specification was eased. The last column names the bench or run that shows the fix, and says
where that run is still missing.

Findings of the first round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the op-amp inputs at 0.6 V, a PMOS pair at ss and 1.08 V needs more than the supply
       at its common source, so the tail starves and settling at 14 ns misses by about 25 mV.
     - blocks sh_settling and convert_corners
     - The op-amp-side plates sample and reset at VCMI = 0.3 V. In P0 the op-amp is closed around
       pair B, reset to VCMI and VCM, and is never a unity-gain follower.
     - sh_step, which starts from the P0 park and prints the tail's Vsd - Vdsat in P0 and in hold
   * - R2
     - A dual-pair comparator trips where gm_in x = gm_ref t, so the reference swap measures G/k.
       At k = 0.98 the tester picks a code seven steps from the best.
     - blocks trim_testmode
     - The tester takes G = (v1a - v1b)/(v2a - v2b) from comparator 7's first and second
       decisions at both reference polarities, so k, the offsets and the ladder span cancel.
     - tests/test_trim_tester.py checks the ratio, with the sign, on crossings around an offset;
       trim_testmode on the core with comparator 7's reference moved is not built yet (listed)
   * - R3
     - At 0.2 % a code and -4 % untrimmed gain, code 31 reaches only 7.910. A fixed 0.3 % divisor
       mis-steps by two codes, and a code above 31 wraps.
     - blocks residue_gain and trim_testmode
     - Steps of 0.3 % +- 0.05 %, monotonic; untrimmed gain within +-3 % at every corner; the tester
       refines with the measured slope, clamps to 0..31 and checks the neighbour.
     - resamp_trim prints the gain at codes 0, 16 and 31 and the smallest and largest step;
       tests/test_trim_tester.py runs the search at G = 7.68 and 8.32 with 0.2 % and 0.4 % steps
       and on the uneven steps of the schematic, and lands within one step of the best code
   * - R4
     - Plain bisection needs about 34 conversions a corner, over 15 min of CPU.
     - blocks the CI time budget
     - Each bracket is seeded from the held analog residue and then decided by the comparator.
       First-decision crossings are found once a corner. Budget 12 min a corner.
     - trim_testmode prints its CPU time (listed)
   * - R5
     - The input pair's Cgd, multiplied by the core gain, puts about 250 fF on each gate, so the
       coupling factor needs 2.3 pF and the S/H load grows past its power budget.
     - costs margin, likely blocks sh_settling at slow
     - The pair is cascoded, alpha >= 0.8 with Cc <= 0.6 pF, the S/H load is at most 1.5 pF a side
       and the ladder is at most 4 kOhm.
     - resamp_trim prints alpha and the gate step over the bottom-plate step; sh_step carries the
       real coupling capacitors and comparator load
   * - R6
     - A strobe at 13.5 ns leaves too little settling, and one at 16 ns leaves the amplifier 6.5 ns.
     - costs margin
     - STB lands 14.3 ns to 15.5 ns after the phase edge at every corner; resamp_trim measures the
       residue at the phase edge, so the trim covers incomplete settling.
     - clkgen_timing at tt, slow and fast (see doc/runs/clkgen.rst)
   * - R7
     - raw rounds to half an LSB, so floor(vin/LSB) + 256 is one code off for a quarter of inputs.
     - costs margin
     - The ideal code is floor(vin/LSB + 0.25) + 256, clamped, and the test levels sit at code
       centres.
     - tests/test_levels.py: ideal blocks on a 1 uV ramp give no code error, and the plain
       formula is off for 25 % of the ramp
   * - R8
     - At comparator 13's threshold one device of each pair is off at slow, and the offset sigma
       grows from about 5 mV to about 8 mV.
     - costs margin
     - The comparator is sized from comparator 13 at slow.
     - comp_offset (comparator 13) in CI; comparators 13 and 7 at slow with 30 samples by
       ``make comp-offset-slow``, recorded in doc/runs/
   * - R9
     - For the word 11111101000000 a count gives d = 0 while a bubble-correcting decoder picks
       d = +-1, so the code is a whole region off.
     - costs margin, rare
     - tapsel reports its one-hot SEL[14:0] to the sequencer, which takes d from it.
     - ``make tapsel-bubbles`` over every one-bubble word, recorded in doc/runs/
   * - R10
     - The noise budget left out the op-amp's hold noise, which costs the stretch SNDR.
     - stretch row only
     - Thermal noise at most 0.35 mV rms: S/H kT/C 0.15, op-amp hold 0.14, coupling and resamp
       0.25, last comparator 0.1.
     - sh_loop prints the hold noise from .noise; model_sndr, which prints every term, is not
       built yet (listed)

Findings of the second round
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Levels 0.5 mV above a threshold give the same second residue, +4 mV, in every conversion.
       An inverted last residue then moves every code by one LSB and passes, while 3.8 mV would
       read 8 LSB wrong. Residues above 32 mV were never converted.
     - hides a sign error
     - Sixteen levels equally spaced from -499 mV to +499 mV, each moved to its code centre. The
       second and third decisions then range from -7 to +7 with both signs.
     - adc_levels; tests/test_levels.py checks the decision coverage and that an inverted last
       residue moves codes by 3 LSB or more
   * - R12
     - A start-up time taken to 98 % of the final current passes a cell that never starts, since
       the final current is then leakage.
     - hides a dead chip
     - bias_startup times the entry into fixed bands (6 uA to 20 uA of bias current, VCMI within
       0.225 to 0.275 of the supply) from a ramp at 0 V with uic, and prints no figure if either
       never enters its band.
     - bias_startup at every corner
   * - R13
     - Sequencer delays appeared in no bench or constraint. A late clock in the routed block could
       capture SEL after it cleared, and phase enables through the sequencer would shift against
       STB.
     - wrong codes in silicon
     - clkgen retimes every phase on CLK from NEXT_PHASE, which the sequencer gives a clock early.
       tapsel holds SEL from a decision until the next word is decided, about 15 ns after the
       capture edge. The converter benches give the sequencer's outputs 0.3 ns of delay.
     - clkgen_timing and adc_levels; the same interface delays go into the STA constraints of
       logic_flow (not built yet, listed)
   * - R14
     - FORCE that closes the mid tap at STB gives the amplifier about 1.5 ns more than a decision
       does, so the tester trims about 1 % low.
     - blocks trim_testmode
     - FORCE replaces the selected tap only once a level is decided, through the same decoder
       outputs as a decision. The reference code comes from normal conversions with TEST = 0.
     - ``make tapsel-bubbles`` times the tap with FORCE off and on: 0.07 ns apart at tt, 0.12 ns
       at slow and 0.05 ns at fast (doc/runs/decision.rst); trim_testmode (listed)
