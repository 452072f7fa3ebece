# tafcyc

tafcyc is a 9-bit, 10 MS/s cyclic ADC for one receive channel of a wearable ultrasound patch, on
IHP SG13G2 with the 1.2 V sg13_lv devices. One stage is used three times a conversion. A
flip-around sample-and-hold holds the input or a residue, fourteen dynamic comparators make a
3.5-bit decision on it, and an open-loop residue amplifier multiplies what is left by 8 into the
free capacitor pair of the S/H. The residue is formed in the charge domain on one coupling
capacitor a side, and a 5-bit switched-degeneration trim sets the residue gain in 0.3 % steps.

The whole converter is hand-written SPICE with its sequencer in SystemVerilog, and converts the
sixteen test levels within 1 LSB (the limit is 2) at tt, slow and fast. resamp is drawn in KLayout
and every bench simulates its extracted netlist. The other blocks are not drawn yet. Every open item is listed in
`signoff/pending`, and `doc/datasheet.md` gives the IP as a user sees it.

## Block diagram

```
 VINP/VINN --> S/H: pair A, pair B, Miller op-amp --> VSH --+--> 14 comparators --> tapsel
                   ^                                        |          ^ odd taps       | one even
                   | residue 8 r                            |          |                | tap a side
                   +------- resamp: Cc, gate hold, PMOS  <--+     ladder, 32 rppd <-----+
                            pair, trim, loads, CMFB              (VREFP, VREFN)
 CLK --> sequencer (SystemVerilog) --> clkgen (retiming, non-overlap, strobe, drivers) --> switches
 SEL[14:0], C7 --> sequencer --> D[8:0], DV, FORCE, TRIM     bias --> op-amp, resamp, VCMI
```

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | in | input, 1 V peak-to-peak differential around 0.6 V |
| VREFP, VREFN | in | reference, 0.85 V and 0.35 V |
| CLK | in | 40 MHz, four phases a conversion |
| RSTN | in | asynchronous reset, active low |
| TEST | in | test mode: mid tap forced, comparator 7's first two decisions on D[1:0] |
| TRIM[4:0] | in | residue gain trim, 16 nominal, about +0.3 % a code |
| D[8:0], DV | out | offset-binary code and a one-clock strobe when it is new |
| VDDA, VDDD, VSS | supply | 1.08 V to 1.32 V |

## Results

The figures below come from the schematic of every block except resamp, whose extracted netlist
(capacitance only) every bench simulates. Each names its run: `sim` is `signoff sim
signoff/tafcyc.toml BENCH --corner CORNER` on this revision, for every row that resamp or the
sequencer's constraints move, `CI` is the `.ci/run` on a clean clone of 4177638 described under
the table, for the S/H, comparator and bias rows, whose cells and benches are unchanged since, and
the other runs are `signoff sim` folders under build/ named in doc/. The model rows come from the
model with its parameters from block benches at the corner.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| sh_settling (mV), sh_step's fixture: ideal switch drives, stand-in loads | at most 1 | 0.124 | 0.391 | 0.039 | CI | met |
| sh_loop_stability (deg) | at least 60 | 68.7 | 70.0 | 63.6 | CI | met |
| sh_cm_stability (deg) | at least 45 | 51.7 | 55.5 | 49.9 | CI | met |
| residue_gain at the chosen code, resamp_trim's fixture (plain 300 Ohm sampling switch) | 7.968 to 8.032 | 8.009 (code 8) | 7.986 (code 11) | 8.015 (code 6) | sim, extracted | met |
| resamp_cm_stability (deg) | at least 45 | 85.5 | 87.8 | 82.4 | sim, extracted | met |
| comparator_offset, 30 samples (mV) | at most 6 | 3.31 | 3.01 | 4.50 | CI at tt; slow and fast from build/h_dec2/off2_CORNER | met (judged at tt) |
| bias_startup (us) | at most 5 | 0.907 | 0.910 | 0.903 | CI | met |
| convert_typical (LSB) | at most 2 | 1 | | | sim | met |
| convert_corners (LSB) | at most 2 | 1 | 1 | 1 | sim | met |
| power (mW) | at most 8 | 5.06 | | | sim | met |
| trim_testmode (steps) | at most 1 | none | none | none | sim | open |
| sndr (dB), model | at least 50 | | 52.81 | | sim, model | met |
| model_agreement (LSB rms) | at most 0.5 | 0.43 | 0.43 | 0.25 | sim, model and transistors | met |
| logic_bench, logic_bench_coverage, logic_reset | 0, 1000, 0 | 0, 1500, 0 | | | CI, Icarus | met |
| logic_setup_slack, logic_hold_slack (ns) | at least 0 | 5.40, 0.062 | | | sim, routed sequencer | met |
| logic_route (violations) | 0 | 0 | | | sim, routed sequencer | met |
| overrange, project row (LSB) | 0 | 0 | | | sim | met |
| sndr_stretch (dB), model | at least 53 | | 52.81 | | sim, model | printed |
| convert_12m5, stretch (LSB) | at most 2 | 1 | | | sim | printed |

resamp as drawn passes DRC (the kit's KLayout deck) and LVS (159 devices, 17 ports), and
`signoff run signoff/resamp.toml` on this revision, which judges residue_gain on the extracted
core alone, ends in SIGNOFF PASS. The residue gain is the slope over residues of +40 mV and -40 mV,
read through a plain 300 Ohm switch that stands in for the S/H's sampling switch, and the
extracted output offset is about 0.5 mV at code 16. On a part the code is chosen on the converter
itself (the datasheet's Trim in test). The outputs sit near 0.4 V, which gives the cascode its
headroom at 1.08 V, and the trim reaches the band at every supply and temperature crossing of the
three processes (doc/runs/crossings.rst). In the CI run of 4177638 four planted faults were caught:
Miller capacitors at a tenth of their size by sh_loop_stability, resamp's load resistors drawn
short by sndr, an input-quad finger on the wrong drain by LVS, and the sequencer's second decision
weighted by 4 by logic_bench. The load-resistor fault now draws the 11.1 um loads 8.6 um long. In `signoff run
signoff/tafcyc.toml --only faults` on this revision each of the three faulted runs failed its row
(sh_loop_stability -2.35 deg, sndr 45.83 dB, logic_bench 2652 failures); that run was stopped
before its clean reference run ended, so it gave no verdict.

The CI run is `.ci/run` on a clean clone of commit 4177638, whose S/H, comparators, ladder, tapsel,
bias and clock generator are those of this revision, on 8 cores with a few runs outside CI at low
priority beside it. It ended in SIGNOFF PASS for signoff/resamp.toml and SIGNOFF OPEN for
signoff/tafcyc.toml, with trim_testmode open, and took 43.6 min of wall time and 251.3
CPU-minutes (user and system time of every tool), over the 200 CPU-minutes that CI keeps to
(listed in signoff/pending). Power at slow and fast, which the specification does not bound, was
3.41 mW and 7.32 mW in this revision's adc_levels runs.

The converter's codes spread slightly away from mid-scale, because the benches feed the ladder
through 5 Ohm a pin and its span is 0.44 % short; the model has that effect too. At ff, 1.08 V and
70 C, with the code chosen there (20), the sixteen levels and eight inputs near full scale convert
within 1 LSB. The tester of the test-mode trim stops at its budget of conversions before it has a
code, so trim_testmode has no figure (doc/notes/tester.rst). Runs outside CI are recorded in
doc/runs/, the crossings beyond the three corners among them (doc/runs/crossings.rst).

## Getting started

The project needs ngspice (45) with its XSPICE d_cosim, Icarus Verilog, KLayout, Python 3.11 with
pip, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's
sign-off tool: it judges every row of the specification from the project's own benches. Only a
run whose last line is `SIGNOFF PASS` is signed off. While rows stay open the last line reads
`SIGNOFF OPEN`.

Convert the sixteen levels at the typical corner and print the codes:

    make levels

Pass the tests (pytest on the measurement code, then `signoff run` on every configuration in
`signoff/`, then the open items):

    make check

`.ci/run` installs what the project uses and runs `make check`. Both make targets install the
Python packages of `requirements.txt` first. Runs outside CI have their own targets, recorded in
`doc/runs/`: `make crossings`, `make supply-crossings`, `make comp-offset-slow`, `make comp-memory`, `make comp-kick`,
`make tapsel-bubbles`, `make clkgen-corners`, and `make plots` for the datasheet's plots.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `tafcyc.spice` |
| rtl/ | the sequencer and the flat-bus wrapper that d_cosim drives |
| layout/ | the KLayout script that draws resamp |
| flow/ | the OpenROAD flow settings and constraints of the sequencer |
| benches/ | ngspice decks, one a bench |
| tafcyc/ | measurement code (command benches and post scripts), the converter model in `tafcyc/model/`, and the datasheet plots |
| tests/ | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | the design review, design notes with the failures met, and records of runs outside CI |
