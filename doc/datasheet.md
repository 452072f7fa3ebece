# tafcyc datasheet

tafcyc is a 9-bit, 10 MS/s cyclic ADC for one receive channel of a wearable ultrasound patch, on IHP
SG13G2 with the 1.2 V sg13_lv devices. A single stage is used three times a conversion. A
flip-around sample-and-hold (S/H) holds the input, fourteen dynamic comparators make a 3.5-bit
decision, and an open-loop residue amplifier (resamp) multiplies what is left by 8 into the free
capacitor pair of the S/H for the next decision. The residue is formed in the charge domain on one
0.6 pF coupling capacitor a side, so the amplifier's gates move by only about 30 mV. A 5-bit
switched-degeneration trim sets the residue gain, and a test mode lets a tester measure that gain
with one comparator and set the trim pins.

Every analog figure in this sheet comes from ngspice on the schematic, unless the table says that it
comes from the model or from the extracted resamp layout. The logic figures come from Icarus and the
OpenROAD flow. No silicon exists.

## Block diagram

```
 VINP/VINN --> S/H: pair A, pair B, Miller op-amp --> VSH --+--> 14 comparators --> tapsel
                   ^                                        |          ^ odd taps      | one even
                   | residue 8 r                            |          |               | tap a side
                   +------- resamp: Cc, gate hold, PMOS  <--+     ladder, 32 rppd <----+
                            pair, trim, loads, CMFB              (VREFP, VREFN)
 CLK --> sequencer --> clkgen (retiming, non-overlap, strobe, drivers) --> every switch
 SEL[14:0], C7 --> sequencer --> D[8:0], DV, FORCE, TRIM        bias --> op-amp, resamp, VCMI
```

| Block | Contents |
|---|---|
| sh_opamp, sh_caps | two-stage Miller op-amp with CMFB, pairs A and B of 0.5 pF a side, bootstrapped input switches, op-amp-side plates at VCMI = 0.25 V (a fifth of the supply) |
| resamp | coupling capacitors, bootstrapped plate switches, gate hold, cascoded PMOS split-tail pair with rppd degeneration and the 5-bit trim, NMOS loads, rppd load, CMFB with the outputs held near 0.4 V, gm servo (drawn in KLayout, see below) |
| comparator | fourteen dual-pair comparators with a static preamplifier and a dynamic latch, threshold (2i - 13) x 31.25 mV for i = 0..13 |
| ladder | 32 rppd segments of 15.625 mV between VREFP and VREFN |
| tapsel | one-hot decoder, one even tap a side, SEL[14:0] to the sequencer, FORCE drives the mid tap |
| bias | constant-gm cell with start-up, and VCMI |
| clkgen | kit standard cells: retiming, non-overlap, strobe delay, switch drivers |
| sequencer | SystemVerilog, phase count, code assembly, TRIM register, test mode |

The layout of resamp, drawn by layout/resamp.py, is shown below (170.4 um x 342.1 um). The rest of
the core is not drawn yet.

![resamp layout](resamp_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | in | analog input, 1 V peak-to-peak differential around 0.6 V |
| VREFP, VREFN | in | reference, 0.85 V and 0.35 V from outside |
| CLK | in | 40 MHz, 50 % duty, four phases a conversion |
| RSTN | in | asynchronous reset, active low |
| TEST | in | test mode (mid tap forced, comparator 7's first two decisions on D[1:0]) |
| TRIM[4:0] | in | residue gain trim, 16 nominal, gain rises with the code |
| D[8:0] | out | offset-binary code |
| DV | out | one-clock pulse when D is new |
| VDDA, VDDD, VSS | supply | analog and digital supplies, one ground |

## Operating conditions

| Parameter | Value |
|---|---|
| VDDA, VDDD | 1.08 V to 1.32 V, 1.2 V nominal |
| Temperature | -10 C to 70 C |
| VREFP, VREFN | 0.85 V and 0.35 V, load 2.10 kOhm (fast) to 2.47 kOhm (slow) between them (ladder) |
| Input | vin = VINP - VINN from -0.5 V to +0.5 V, each pin 0.35 V to 0.85 V, 0.5 pF a pin sampled |
| Clock | 40 MHz, 25 ns a phase, 10 MS/s |
| Latency | D and DV appear three clocks after the S/H lets go of the input |

The benches drive the input through 50 Ohm a pin with 1 ns edges, the reference through 5 Ohm, the
clock through 50 Ohm with 100 ps edges, and load each output with 10 fF.

Results are given at three corners, which signoff/tafcyc.limits.toml fixes:

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -10 C | wcs |
| fast | ff | 1.32 V | 70 C | bcs |

## Operation

One conversion takes four phases. Pair A tracks the input in P0 and holds it in P1. In each decide
phase the comparators strobe about 15 ns after the phase edge, tapsel connects one ladder tap a side
to the coupling capacitors, and resamp puts eight times the residue onto the pair that is free. The
third decision needs no residue.

| Phase | Pair A | Pair B | resamp | Comparators |
|---|---|---|---|---|
| P0 track | samples VIN | parks around the op-amp | gates held | idle |
| P1 decide 1 | holds vin | samples the residue | amplifies r1 | d1 |
| P2 decide 2 | samples the residue | holds 8 r1 | amplifies r2 | d2 |
| P3 decide 3 | holds 8 r2 | reset | gates held | d3 |

Each decision d is the number of comparators that fired less 7, from -7 to +7. The sequencer forms
raw = 64 d1 + 8 d2 + d3 in half-LSB units and D = floor((raw + 512) / 2). One LSB is 1/512 V (1.953
mV), and D changes at (k - 0.25) LSB, so an ideal converter gives D = floor(vin / LSB + 0.25) + 256,
clamped to 0..511. For example, vin = +100 mV gives d1 = 2, d2 = -3, d3 = -2, raw = 102 and D = 307,
which is also floor(51.2 + 0.25) + 256.

## Results

The table has one row for each row of the specification. "sim" is `signoff sim
signoff/tafcyc.toml BENCH --corner CORNER` on this revision, for every row that resamp or the
sequencer's constraints move. "CI" is the `.ci/run` on a clean clone of 4177638 (`signoff run` on
signoff/tafcyc.toml and signoff/resamp.toml), for the rows of the S/H, comparators and bias, whose
cells and benches this revision leaves as they were. Every block is simulated from its schematic
except resamp, whose netlist is extracted from its layout (capacitance only). A dash marks a corner at which the row is
not judged; the logic rows have no process corner and stand in the tt column.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| sh_settling (mV) | at most 1 | 0.124 | 0.391 | 0.039 | CI, sh_step: switches driven from ideal sources, resamp and comparators as fixed R and C, error read at one instant; the fixture's figures | met |
| sh_loop_stability (deg) | at least 60 | 68.7 | 70.0 | 63.6 | CI, sh_loop | met |
| sh_cm_stability (deg) | at least 45 | 51.7 | 55.5 | 49.9 | CI, sh_cm_loop | met |
| residue_gain (chosen code) | 7.968 to 8.032 | 8.009 (8) | 7.986 (11) | 8.015 (6) | sim, resamp_trim's fixture (residue sampled through a plain 300 Ohm switch, read as it opens), extracted resamp; on a part the code is chosen on the converter itself (Trim in test) | met |
| resamp_cm_stability (deg) | at least 45 | 85.5 | 87.8 | 82.4 | sim, resamp_cm_loop, extracted resamp | met |
| comparator_offset, sigma of 30 samples (mV) | at most 6 | 3.31 | 3.01 | 4.50 | CI at tt; slow and fast from comp_offset in build/h_dec2/off2_CORNER | met |
| bias_startup (us) | at most 5 | 0.907 | 0.910 | 0.903 | CI, bias_startup | met |
| convert_typical (LSB) | at most 2 | 1 | - | - | sim, adc_levels | met |
| convert_corners (LSB) | at most 2 | 1 | 1 | 1 | sim, adc_levels | met |
| power (mW) | at most 8 | 5.06 | - | - | sim, adc_levels | met |
| trim_testmode (steps) | at most 1 | no code | no code | no code | sim, trim_testmode | open |
| sndr (dB) | at least 50 | - | 52.81 | - | sim, model_sndr, model with slow-corner parameters | met |
| model_agreement (LSB rms) | at most 0.5 | 0.43 | 0.43 | 0.25 | sim, adc_levels, model against transistors | met |
| logic_bench (failures) | 0 | 0 | - | - | CI, logic_sim, Icarus | met |
| logic_bench_coverage (conversions) | at least 1000 | 1500 | - | - | CI, logic_sim | met |
| logic_reset (unknown outputs) | 0 | 0 | - | - | CI, logic_sim | met |
| logic_setup_slack (ns) | at least 0 | 5.40 | - | - | sim, logic_flow, routed sequencer | met |
| logic_hold_slack (ns) | at least 0 | 0.062 | - | - | sim, logic_flow | met |
| logic_route (violations) | 0 | 0 | - | - | sim, logic_flow | met |
| sndr_stretch (dB) | at least 53 | - | 52.81 | - | as sndr | missed, printed only |
| convert_12m5, stretch (LSB) | at most 2 | 1 | - | - | sim, adc_levels at 50 MHz | met, printed only |
| overrange, project row (LSB) | 0 | 0 | - | - | sim, adc_overrange | met |

Power at slow and fast, which the specification does not bound, was 3.41 mW and 7.32 mW in the
same adc_levels runs. The crossings beyond the three corners are in doc/runs/crossings.rst.
residue_gain is met at every supply and temperature crossing of the three processes, and at ff,
1.08 V and 70 C the sixteen levels and eight inputs near full scale convert within 1 LSB with the
code chosen there (20). At the passive crossings residue_gain misses with this revision (7.946 at
code 31 at ss with bcs passives, 8.107 at code 0 at ff with wcs passives), and in an earlier
revision's run STB landed 0.02 ns late at ss, 1.08 V, 70 C.

The sixteen levels convert within 1 LSB at every corner. The codes spread slightly away from
mid-scale, because the benches feed the reference through 5 Ohm a pin and the 2.28 kOhm ladder then
spans 0.44 % less than VREFP - VREFN. The model has that effect (its ladder deck has the same source
resistance) and resamp's output offset, and agrees with the transistors within 0.43 LSB rms at the
three corners. Its residue gain is linear, while the transistors' compresses a 60 mV residue by
about 4 % at ff, 1.08 V and 70 C, where the model agrees within 0.50 LSB rms.

## Plots

The plots are made by `python3 -m tafcyc.plots RUNDIR... --out doc/` from the folders that `signoff
sim --out` leaves. The script only reads what the runs printed, and it fails rather than draw a plot
from a missing or garbled log.

![Code error of the sixteen levels](levels_error.png)

Code error of the sixteen levels at tt, slow and fast and at 10 and 12.5 MS/s, from this
revision's adc_levels runs (`signoff sim signoff/tafcyc.toml adc_levels --corner CORNER`, folders
build/plots/levels_CORNER), with the transistors as dots, the model as crosses and the 2 LSB limit
dashed.

![Residue gain against trim code](trim_gain.png)

Residue gain at each of the 32 trim codes on the extracted resamp, from this revision's
resamp_trim runs (build/plots/trim_CORNER), through the deck's plain 300 Ohm sampling switch; on a
part the code is chosen on the converter itself (Trim in test). The chosen code at each corner is
circled, and the band is the 7.968 to 8.032 of the residue_gain row. The caption
line's "configured" is signoff's word for the netlists as configured, resamp extracted.

![Model output spectrum at slow](model_spectrum.png)

Output spectrum of the model with slow-corner parameters, for a sine at -1 dBFS and 0.9985 MHz over
4096 coherent samples, from this revision's model_sndr run (build/plots/sndr_slow). The script reads the codes that model_sndr saves
beside its log (sine_codes.txt) and stops unless they give the printed SNDR to within 0.1 dB. The
noise in the model is an estimate from .noise and kT/C, since ngspice's devices are silent in a
transient.

## Trim in test

The residue gain is set at test with the trim pins, and the gain is measured through the converter
itself. The gain moves with supply and temperature by several percent (typical transistors at code
16: 7.996 at 1.08 V and 70 C, 8.401 at 1.32 V and -10 C, extracted resamp, doc/runs/crossings.rst),
so a code set at test holds 8 +- 0.4 % only near the supply and temperature at which it was set. In
test mode the sequencer forces the mid tap for both residues, so the S/H holds vin, then G vin, then
G^2 vin, and D[0] and D[1] carry comparator 7's first and second decisions. Comparator 7 trips at
+31.25 mV, so D[0] changes near vin = +31.25 mV and D[1] near +31.25 mV / G (about 3.9 mV). Swapping
VREFP and VREFN moves that threshold to -31.25 mV and leaves the mid tap where it was. The gain is
then taken from four crossings, in which the comparator's offset, its reference gain, the ladder
span and the S/H gain all cancel:

G = (v1a - v1b) / (v2a - v2b)

TRIM and TEST are taken by the sequencer at the start of each conversion, so after any change of
TRIM, TEST, the reference or the input, the next DV is ignored and the one after it is read.

1. Power up at the test supply with VREFP = 0.85 V and VREFN = 0.35 V, run CLK at 40 MHz and take
   RSTN high.
2. Assert TEST and set TRIM = 16.
3. Find v1a, the input at which D[0] changes, near +31.25 mV, to within 15 uV.
4. Find v2a, the input at which D[1] changes, near +3.9 mV, to within 3 uV.
5. Swap the reference (VREFP = 0.35 V, VREFN = 0.85 V). Find v1b near -31.25 mV and v2b near
   -3.9 mV in the same way, then restore the reference.
6. Compute G at code 16. v1a and v1b do not depend on the trim, so they are kept for every later
   code, and only v2a and v2b are measured again.
7. Move to the code that a step of 0.3 % predicts, 16 + round((8 - G) / (0.003 G)), clamped to
   0..31, and measure G there.
8. From then on, use the measured slope between the last two codes: next code = code +
   round((8 - G) / slope), clamped to 0..31. Stop when the code no longer moves, after three such
   refinements, or if the slope is not positive.
9. Measure the neighbour of the final code toward 8 (one code up if G is below 8, one down if
   above, still within 0..31) and keep whichever of the two has G nearer 8. On a tie the lower code
   is kept.
10. Deassert TEST and apply the chosen code to TRIM[4:0] for normal operation.

The brackets of 15 uV and 3 uV together move G by at most 0.13 %, under half a trim step. In the
simulation the decisions carry no noise, so one decision at each input is enough. On silicon the S/H
hold noise alone is about 0.27 mV rms (an estimate from .noise at slow), far more than these
brackets, so each crossing is the input at which the bit reads 1 in half of repeated conversions.

As an example we take the gains that resamp_trim gave at tt on the schematic of an earlier revision
(build/h_sheet/trim_tt, 9.8 um loads), as if the test mode had measured them exactly. Code 16 gives G = 7.860, so
step 7 predicts 16 + round(0.140 / 0.0236) = 22, where G = 7.971. The slope is 0.0186 a code, and
step 8 moves to 22 + round(1.54) = 24, where G = 8.004. The next slope, 0.0165, keeps the code at
24, so the search stops. The neighbour toward 8 is code 23 with G = 7.988, which is further from 8,
and code 24 is kept. Four codes were measured, and 24 is also the best of all 32.

The search arithmetic is tafcyc/trim_tester.py, with tests at 0.2 % and 0.4 % steps and at gains of
7.68 and 8.32. The tester on the whole core is tafcyc/trim_testmode.py. It seeds each bracket from
the held values and from comparator 7's preamplifier, but only decisions bound a crossing. In the
CI run of this revision it closed the second-decision crossing at code 16 at every corner and ran
out of its 18 conversions on the first-decision crossing, so the trim_testmode row has no figure.
Comparator 7's two decisions trip about 2 mV apart, and each decision and reference polarity needs
its own bisection, so the whole search needs about three times the budget (doc/notes/tester.rst).

## Open items

The rows still open, and the reasons, are listed in signoff/pending, which `make check` prints.
trim_testmode has no figure, because the tester stops at its budget of conversions before it has a
code. Some block budgets of the plan are still missed, and the
design notes of each block give them with their attempts: the S/H hold noise and its held value at
fast, resamp's output time constant at slow, trim step size, untrimmed gain at the crossings and
stack headroom at 1.08 V, and the
tap settling and decoder delay of the decision path.
