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
       trim_testmode runs the procedure on the whole core at every corner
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
     - trim_testmode prints its CPU time and stops at its count of conversions
       (doc/notes/tester.rst)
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
     - comp_offset (comparator 13, 30 samples) in CI at every corner: 3.31, 3.01 and 4.50 mV
       at tt, slow and fast (doc/runs/decision.rst). Comparator 7 has not been run, since the
       deck cannot be switched to it from signoff (listed)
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
     - sh_loop prints the hold noise from .noise; model_sndr prints every term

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
       logic_flow
   * - R14
     - FORCE that closes the mid tap at STB gives the amplifier about 1.5 ns more than a decision
       does, so the tester trims about 1 % low.
     - blocks trim_testmode
     - FORCE replaces the selected tap only once a level is decided, through the same decoder
       outputs as a decision. The reference code comes from normal conversions with TEST = 0.
     - ``make tapsel-bubbles`` times the tap with FORCE off and on: 0.07 ns apart at tt, 0.12 ns
       at slow and 0.05 ns at fast (doc/runs/decision.rst); trim_testmode (listed)

Review of the first landing
---------------------------

The first whole-converter landing converted at tt but missed convert_typical by 13 LSB. Working the
sixteen levels cycle by cycle against the plan's arithmetic gave the findings below. The README's
first figure for the shortfall, 2.6 %, divided 13 LSB by 499 mV; 13 LSB of 255 is 5.1 %.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Level +498.5 mV at tt. The S/H's step at the phase edge moves resamp's gates by 194 mV, the
       1u/0.13u hold switches pull them back with about 4.4 ns, and at release the gates still
       differ by 4 % of VSH. Codes are compressed by about 5 % about mid-scale (499 for 511).
     - blocks convert_typical
     - Hold switches four times wider and an equalising switch between the gates. The gate is
       back within 0.05 % of the step at release.
     - resamp_trim starts every run from the S/H's phase-edge step and prints the gate leftover:
       8.1, 5.5 and 12.1 ppm at tt, slow and fast on the schematic (doc/notes/resamp.rst);
       adc_levels
   * - L2
     - Same run. The residue output overloads while the gates carry the step, settles with about
       3 ns and reaches 89 % at the phase edge. At slow code 31 reaches only 7.14.
     - blocks residue_gain and convert_corners
     - Output time constant at most 1.0 ns at slow, settled to 0.1 % at the phase edge, the
       pair's gm held against the degeneration's rppd by a bias loop of its own.
     - resamp_trim prints the settled fraction and the gain at codes 0, 16 and 31. On the
       schematic the time constant is 1.26, 1.49 and 1.08 ns and the settled fraction 0.9978 to
       0.9982, evenly over the levels, after three recorded attempts (listed in signoff/pending)
   * - L3
     - sh_step holds -0.4981 V for -0.5 V at tt and -0.4959 V at fast (2.1 LSB at full scale)
       from 48 dB to 57 dB of op-amp gain. The settling figure compares with the final value and
       cannot see it.
     - costs 2 LSB at fast
     - Op-amp DC gain at least 66 dB at every corner with the outputs at +-0.25 V a side.
     - sh_step prints the held error against the ideal: 0.078 %, 0.060 % and 0.129 % at tt, slow
       and fast with 70.8, 72.4 and 66.7 dB (doc/notes/sh.rst)
   * - L4
     - The taps opened about 1 ns after STB fell, while SMP had already returned resamp's plates
       to VSH, so a tap drove VSH through two switches at the start of the next hold.
     - wrong residues at slow
     - The taps open at least 0.3 ns before SMP returns the plates, and stay closed until the
       S/H's residue-sampling switch has opened.
     - the tapsel timing deck (``python3 -m tafcyc.tapsel_bubbles CORNER timing``): the taps open
       0.52, 0.40 and 0.51 ns before SMP returns the plates at tt, slow and fast, and 1.46, 2.29
       and 1.02 ns after the residue-sampling switch opens (doc/runs/decision.rst)
   * - L5
     - STB 15.96 ns after the phase edge at slow, outside 14.3 ns to 15.5 ns.
     - costs resamp 0.5 ns at slow
     - A strobe receiver and delay that land in the window at every corner.
     - clkgen_timing at tt, slow and fast: 14.77, 15.32 and 14.58 ns (doc/runs/clkgen.rst)
   * - L6
     - sh_cm_loop and adc_overrange reached their operating point only through ngspice's
       transient fallback, so a loop gain could be taken on an unsettled node.
     - hides a floating node
     - Every floating plate has a DC path or nodeset; the whole-converter decks converge by gmin
       stepping with a 1 GOhm shunt.
     - signoff's report carries no fallback note for these benches
   * - L7
     - .ci/run stopped on a fresh machine without Icarus.
     - blocks CI
     - .ci/run installs iverilog, make, git and patch from the distribution when missing, and
       fails with a plain message unless ngspice 45 with a working d_cosim is there.
     - .ci/run on a clean clone

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The 4u/8u transmission gate that ties resamp's plates to VSH is 5.5 kOhm to 11 kOhm near
       mid-rail at slow, so a plate is 9.4 mV behind at release for VSH stepping to 0.525 V.
     - 5 LSB at four of the sixteen levels
     - Bootstrapped plate switches, at most 0.5 kOhm from 0.35 V to 0.85 V at slow.
     - resamp_trim at slow with VSHP stepping to 0.55 V prints the plate lag at release: 4.3 uV
       on the schematic (doc/notes/resamp.rst)
   * - C2
     - At slow the taps close at 18.0 ns, and the tap switch and the S/H's residue switch leave a
       residue near zero 10 % unsettled, so the gain changes from level to level.
     - blocks convert_corners
     - Decision within 1.5 ns at 2 mV, decoder within 0.4 ns, tap and residue switches each at
       most 0.3 ns at slow (bootstrapped), the amplifier at most 1.0 ns.
     - resamp_trim at slow at levels 0, +-2 and +-7 prints the settled fraction: 0.99818 to
       0.99823 on the schematic. comp_offset prints the decision time: 1.39 ns to 1.47 ns at
       slow. The tapsel timing deck gives the decoder 0.65 ns and the plate's time constant
       1.35 ns at slow, set by the ladder node's own recovery; both are missed and listed in
       signoff/pending (doc/runs/decision.rst)
   * - C3
     - Fed from the bias cell, the pair's untrimmed gain moves -3.6 % to +5.3 % over the corners
       and -6.0 % to +7.9 % at the passive crossings, and the high-side stack has 0.33 V at 1.08 V.
     - blocks residue_gain at the corners
     - resamp's own gm loop from a replica of its input device with the degeneration's rppd;
       resamp within 3 mW, the converter within 6.5 mW at typical.
     - resamp_trim prints the untrimmed gain at code 16 and the headroom: +0.42 %, -3.00 % and
       +2.49 % at tt, slow and fast, -11.7 % and +8.65 % at the passive crossings, headroom -165 mV
       to -237 mV (missed after three recorded attempts, listed in signoff/pending)

Findings of the project's own runs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - On the whole core in test mode, comparator 7's second decision tripped 1.2 mV off its
       threshold and its first decision about 5 mV off, depending on the decision a phase or a
       conversion before. The shift changes sign with the reference polarity and moves G by
       several percent.
     - blocks trim_testmode
     - Reset devices on the comparator's floating output-stack nodes and latch tail, and a faster
       preamplifier output. The trip point now moves by at most 4.8 uV after any earlier decision.
     - comp_memory at tt, slow and fast (doc/runs/decision.rst); trim_testmode
   * - P2
     - Five of the sixteen levels read one code away from mid-scale at tt. The benches feed the
       ladder through 5 Ohm a pin, so its span is 0.44 % short, and the model with an ideal
       ladder missed model_agreement (0.559 LSB).
     - model_agreement
     - The model takes its ladder from a deck with the same source resistance; the datasheet
       gives the reference load.
     - adc_levels (model_rms_code_error_lsb); doc/notes/converter.rst
   * - P3
     - The extracted devices drop the model's own gate overlap capacitance, so the extracted
       residue gain read 4.7 % above the schematic, and at slow the bootstrapped plate switches
       never turned on.
     - blocks residue_gain on the drawn core
     - Stronger bootstrap pull-down with a shorter opposing device, and the load resistors set
       for the extracted gain.
     - resamp_trim in signoff/resamp.toml and signoff/tafcyc.toml, on the extracted core
       (doc/notes/resamp_layout.rst)
   * - P4
     - The residue gain was read from one residue of +40 mV. The extracted core had an output
       offset of +9.1 mV at code 16 at tt (schematic -0.2 mV), which that reading took as 2.8 %
       of gain. The trim search chose a code whose real gain was about 7.78, the row hid a
       shortfall at slow, and the model, which had no offset, missed model_agreement.
     - blocks residue_gain at slow and model_agreement
     - The gain is the slope over two runs a code at +40 mV and -40 mV, and the offset is printed
       and goes into the model. The hold clock coupled twice as much to GP as to GN; its column
       now runs on the axis and its track between the two gates (offset +0.3 mV). The load
       resistors are 10.1 um long so that the trim reaches 8 at slow.
     - resamp_trim (offset_code16_mv, residue_gain) in both configurations; adc_levels
       (model_rms_code_error_lsb); doc/notes/resamp.rst and doc/notes/resamp_layout.rst
   * - P5
     - The test-mode search needs 55 to 65 conversions of the whole core, since comparator 7's
       two decisions trip 2.1 mV apart, each decision and polarity has its own preamplifier level
       at the trip, and held values scatter by tens of microvolts. At about 50 s a conversion that
       is three times the 20 CPU-minutes a corner.
     - blocks trim_testmode
     - None yet. The tester seeds from comparator 7's preamplifier and halves narrow brackets in
       the input; the row stays open until the core is cheaper and the decisions trip together.
     - trim_testmode; tests of the search on a behavioural core; doc/notes/tester.rst
   * - P6
     - At 1.08 V and 70 C the cascode left triode only below +30 mV of residue, so code 31 gave
       7.56 at tt and the converter missed by 3 LSB at ff.
     - blocks residue_gain and convert_corners at the crossings
     - Outputs held near 0.4 V by two unit currents into the load's centre; VCMI a fifth of the
       supply.
     - make supply-crossings (doc/runs/crossings.rst)
   * - P7
     - At ff, 1.08 V, 70 C the trim topped out at 7.905: the amplifier compressed at the low
       supply, and the deck's boosted sampling gate read 1 % high.
     - blocks residue_gain there
     - Plain sampling switch; bleed of three quarters, 180u cascodes.
     - residue_gain_supply
