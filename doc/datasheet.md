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
| sh_opamp, sh_caps | two-stage Miller op-amp with CMFB, pairs A and B of 0.5 pF a side, bootstrapped input switches, op-amp-side plates at VCMI = 0.3 V |
| resamp | coupling capacitors, bootstrapped plate switches, gate hold, cascoded PMOS split-tail pair with rppd degeneration and the 5-bit trim, NMOS loads, rppd load, CMFB, gm servo (drawn in KLayout, see below) |
| comparator | fourteen dual-pair comparators with a static preamplifier and a dynamic latch, threshold (2i - 13) x 31.25 mV for i = 0..13 |
| ladder | 32 rppd segments of 15.625 mV between VREFP and VREFN |
| tapsel | one-hot decoder, one even tap a side, SEL[14:0] to the sequencer, FORCE drives the mid tap |
| bias | constant-gm cell with start-up, and VCMI |
| clkgen | kit standard cells: retiming, non-overlap, strobe delay, switch drivers |
| sequencer | SystemVerilog, phase count, code assembly, TRIM register, test mode |

The layout of resamp, drawn by layout/resamp.py, is shown below (145.8 um x 339.6 um). The rest of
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
| VREFP, VREFN | 0.85 V and 0.35 V, load 2.8 kOhm to 3.3 kOhm between them (ladder) |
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

The table has one row for each row of the specification. A figure names the run that made it, and
"not measured" means that no run gives it yet. Runs outside the three corners (the passive crossings
and hot or cold ends at other supplies) are in the design notes and not in this table.

A dash marks a corner at which the row is not judged. The logic rows have no process corner and
their figure stands in the tt column.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| sh_settling (mV) | at most 1 | 0.086 | 0.074 | 0.038 | schematic, sh_step, build/h_sh/final_sh_step_CORNER | met |
| sh_loop_stability (deg) | at least 60 | 69.3 | 71.9 | 64.1 | schematic, sh_loop, build/h_sh/final_sh_loop_CORNER | met |
| sh_cm_stability (deg) | at least 45 | 51.6 | 55.3 | 49.9 | schematic, sh_cm_loop, build/h_sh/final_sh_cm_loop_CORNER | met |
| residue_gain, extracted resamp | 7.968 to 8.032 | 8.009 (code 10) | 7.996 (code 26) | 7.995 (code 2) | extracted, resamp_trim in signoff/resamp.toml, build/h_layout/v1_CORNER | met |
| residue_gain, schematic | 7.968 to 8.032 | 8.004 (code 24) | 7.835 (code 31) | 8.001 (code 15) | schematic, resamp_trim, build/h_sheet/trim_CORNER | missed at slow |
| resamp_cm_stability (deg) | at least 45 | 85.2 | 89.8 | 77.4 | schematic with wire estimates, resamp_cm_loop, build/h_resamp/cml_CORNER | met |
| comparator_offset, sigma of 30 samples (mV) | at most 6 | 3.24 | - | - | schematic, comp_offset, build/h_dec2/off_tt | met |
| bias_startup (us) | at most 5 | 0.91 | 0.92 | 0.91 | schematic, the last CI run in the README | met |
| convert_typical (LSB) | at most 2 | 1 | - | - | schematic, adc_levels, build/h_sheet/levels_tt | met |
| convert_corners (LSB) | at most 2 | 1 | not measured | not measured | schematic, adc_levels, build/h_sheet/levels_tt | open |
| power (mW) | at most 8 | 4.85 | - | - | schematic, adc_levels, build/h_sheet/levels_tt | met |
| trim_testmode (steps) | at most 1 | not measured | not measured | not measured | trim_testmode, see Trim in test | open |
| sndr (dB) | at least 50 | - | 52.07 | - | model with slow-corner parameters from the schematic, model_sndr, build/h_sheet/sndr_slow | met |
| model_agreement (LSB rms) | at most 0.5 | 0.559 | not measured | not measured | model against the schematic, adc_levels, build/h_sheet/levels_tt | missed at tt |
| logic_bench (failures) | 0 | 0 | - | - | Icarus, logic_sim, build/logic | met |
| logic_bench_coverage (conversions) | at least 1000 | 1500 | - | - | Icarus, logic_sim, build/logic | met |
| logic_reset (unknown outputs) | 0 | 0 | - | - | Icarus, logic_sim, build/logic | met |
| logic_setup_slack (ns) | at least 0 | 5.45 | - | - | routed sequencer, logic_flow, build/lflow | met |
| logic_hold_slack (ns) | at least 0 | 0.079 | - | - | routed sequencer, logic_flow, build/lflow | met |
| logic_route (violations) | 0 | 0 | - | - | routed sequencer, logic_flow, build/lflow | met |
| sndr_stretch (dB) | at least 53 | - | 52.07 | - | as sndr | missed, printed only |
| convert_12m5, stretch (LSB) | at most 2 | not measured | - | - | adc_levels at fclk = 50 MHz | printed only |
| overrange, project row (LSB) | 0 | 0 | - | - | schematic, adc_overrange, build/ovr_tt | rerun needed |

The runs in build/h_sheet, build/h_sh, build/h_resamp and build/h_dec2 were made by `signoff sim
signoff/tafcyc.toml BENCH --corner CORNER --out FOLDER -j 1`, with BENCH and FOLDER as in the table,
and build/logic, build/lflow and build/ovr_tt are `signoff sim` folders of the same configuration.
The adc_levels run also had `--at fclk=40e6`, which keeps it to 10 MS/s. Its log therefore judges
convert_12m5 at 10 MS/s too, and that figure is not a 12.5 MS/s result. The extracted residue gain
comes from `signoff sim signoff/resamp.toml resamp_trim --corner CORNER --out
build/h_layout/v1_CORNER -j 1`, on resamp as extracted from its layout (capacitance only). The row
is judged on the extracted core. On the schematic, where resamp has neither its extracted nor any
estimated wiring, the gain at slow stops at 7.835 even at code 31, 2.1 % low.

Note that the figures were taken while the blocks were still changing, and each run folder keeps the
netlist that it simulated (cells.spice beside its log). resamp's bootstrap devices and loads changed
between the adc_levels run and the residue gain runs in build/h_sheet, so the converter at tt ran
with the resamp before that change. The S/H rows come from the S/H's own final runs
(doc/notes/sh.rst). resamp_cm_stability was run while resamp still held its estimated wire and
bottom-plate capacitors, which have since been taken out for the extraction. The overrange row
(build/ovr_tt) predates the present S/H, resamp and comparator. The bias_startup figures come from
the last CI run, and neither the bias cell nor its bench has changed since. The comparator offset is
that of the present comparator (doc/runs/decision.rst), which also gives 2.98 mV at slow, where the
row is not judged. Fast has not been run with this comparator.

At tt the sixteen levels convert within 1 LSB, and the converter draws 4.85 mW from both supplies
and the reference. Five levels are 1 LSB out: -433 mV, -367 mV and -300 mV read one code low, and
+366 mV and +432 mV one code high, so the codes spread slightly away from mid-scale. The model, with
its parameters from block benches at the same corner, gives the ideal code at every level, which
puts the model_agreement figure at 0.559 LSB rms against the 0.5 LSB limit.

At slow the model takes the residue gain of its own resamp runs at the best code, which is code 31
with a gain of 7.835, because the schematic of resamp can't reach 8 at slow. The extracted core,
whose load resistors were set for the extracted gain, reaches 7.996 at code 26 there. That error of
-2.1 % shows as a third harmonic at -61.5 dBFS in the spectrum below. The model gives 52.8 dB
without noise and 52.07 dB with the noise estimate, so sndr is met and the 53 dB stretch is missed.

## Plots

The plots are made by `python3 -m tafcyc.plots RUNDIR... --out doc/` from the folders that `signoff
sim --out` leaves. The script only reads what the runs printed, and it fails rather than draw a plot
from a missing or garbled log.

![Code error of the sixteen levels](levels_error.png)

Code error of the sixteen levels at tt (build/h_sheet/levels_tt), with the transistors as dots, the
model as crosses and the 2 LSB limit dashed. Slow and fast are added once their runs exist.

![Residue gain against trim code](trim_gain.png)

Residue gain at each of the 32 trim codes on the schematic (build/h_sheet/trim_CORNER). The chosen
code at each corner is circled, and the band is the 7.968 to 8.032 of the residue_gain row.

![Model output spectrum at slow](model_spectrum.png)

Output spectrum of the model with slow-corner parameters, for a sine at -1 dBFS and 0.9985 MHz over
4096 coherent samples (build/h_sheet/sndr_slow). The script reads the codes that model_sndr saves
beside its log (sine_codes.txt) and stops unless they give the printed SNDR to within 0.1 dB. The
noise in the model is an estimate from .noise and kT/C, since ngspice's devices are silent in a
transient.

## Trim in test

The residue gain is set at test with the trim pins, and the gain is measured through the converter
itself. In test mode the sequencer forces the mid tap for both residues, so the S/H holds vin, then
G vin, then G^2 vin, and D[0] and D[1] carry comparator 7's first and second decisions. Comparator 7
trips at +31.25 mV, so D[0] changes near vin = +31.25 mV and D[1] near +31.25 mV / G (about 3.9 mV).
Swapping VREFP and VREFN moves that threshold to -31.25 mV and leaves the mid tap where it was. The
gain is then taken from four crossings, in which the comparator's offset, its reference gain, the
ladder span and the S/H gain all cancel:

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

As an example we take the gains that resamp_trim gives at tt on the schematic
(build/h_sheet/trim_tt), as if the test mode had measured them exactly. Code 16 gives G = 7.860, so
step 7 predicts 16 + round(0.140 / 0.0236) = 22, where G = 7.971. The slope is 0.0186 a code, and
step 8 moves to 22 + round(1.54) = 24, where G = 8.004. The next slope, 0.0165, keeps the code at
24, so the search stops. The neighbour toward 8 is code 23 with G = 7.988, which is further from 8,
and code 24 is kept. Four codes were measured, and 24 is also the best of all 32.

The search arithmetic is tafcyc/trim_tester.py, with tests at 0.2 % and 0.4 % steps and at gains of
7.68 and 8.32. The tester on the whole core is tafcyc/trim_testmode.py. Its first run at tt found
the second-decision crossing but could not bracket the first one, because comparator 7 then
remembered its previous decision by about 1 mV (doc/notes/tester.rst). The comparator has since been
reworked, and its memory now moves its trip point by at most 5 uV from the steady one at every
corner, against the 20 uV that the tester needs (doc/runs/decision.rst). The tester has not yet
given a figure on the present cells, so the trim_testmode row is not measured.

## Open items

The rows still open, and the reasons, are listed in signoff/pending, which `make check` prints. For
this sheet the following runs are still missing:

- adc_levels at slow and fast with the present cells, for convert_corners and model_agreement, and
  adc_levels at tt with `--at fclk=50e6` for convert_12m5.
- trim_testmode at every corner on the present cells.
- resamp_cm_loop and adc_overrange on the present cells.
- comparator_offset at fast with the present comparator (not judged there, but recorded).

Some block budgets of the plan are still missed, and the design notes of each block give them with
their attempts. Among them are the S/H hold noise and its held value at fast, and resamp's output
time constant at slow, trim step size and stack headroom at 1.08 V.
