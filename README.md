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
(capacitance only) every bench simulates. Each names its run: `CI` is the `.ci/run` on a clean
clone that is described under the table, and the other runs are `signoff sim` folders under build/
named in doc/. The model rows come from the model with its parameters from block benches at the
corner.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| sh_settling (mV) | at most 1 | 0.124 | 0.391 | 0.039 | CI | met |
| sh_loop_stability (deg) | at least 60 | 68.7 | 70.0 | 63.6 | CI | met |
| sh_cm_stability (deg) | at least 45 | 51.7 | 55.5 | 49.9 | CI | met |
| residue_gain at the chosen code | 7.968 to 8.032 | 8.013 (code 10) | 8.010 (code 16) | 7.996 (code 7) | CI, extracted | met |
| resamp_cm_stability (deg) | at least 45 | 89.3 | 90.6 | 88.1 | CI, extracted | met |
| comparator_offset, 30 samples (mV) | at most 6 | 3.31 | 3.01 | 4.50 | CI at tt; slow and fast from build/h_dec2/off2_CORNER | met (judged at tt) |
| bias_startup (us) | at most 5 | 0.907 | 0.910 | 0.903 | CI | met |
| convert_typical (LSB) | at most 2 | 1 | | | CI | met |
| convert_corners (LSB) | at most 2 | 1 | 1 | 1 | CI | met |
| power (mW) | at most 8 | 5.01 | | | CI | met |
| trim_testmode (steps) | at most 1 | none | none | none | CI | open |
| sndr (dB), model | at least 50 | | 52.76 | | CI, model | met |
| model_agreement (LSB rms) | at most 0.5 | 0.00 | 0.43 | 0.35 | CI, model and transistors | met |
| logic_bench, logic_bench_coverage, logic_reset | 0, 1000, 0 | 0, 1500, 0 | | | CI, Icarus | met |
| logic_setup_slack, logic_hold_slack (ns) | at least 0 | 5.40, 0.062 | | | CI, routed sequencer | met |
| logic_route (violations) | 0 | 0 | | | CI, routed sequencer | met |
| overrange, project row (LSB) | 0 | 0 | | | CI | met |
| sndr_stretch (dB), model | at least 53 | | 52.76 | | CI, model | printed |
| convert_12m5, stretch (LSB) | at most 2 | 1 | | | CI | printed |

resamp as drawn passes DRC (the kit's KLayout deck) and LVS (159 devices, 17 ports); signoff/resamp.toml judges residue_gain on the extracted
core alone. The residue gain is the slope over residues of +40 mV and -40 mV, and the extracted
output offset is about 0.5 mV at code 16. Its outputs sit near 0.4 V, which gives the
cascode its headroom at 1.08 V, and the trim reaches the band at every supply and temperature
crossing of the three processes (doc/runs/crossings.rst). Four planted faults are caught: Miller capacitors at
a tenth of their size by sh_loop_stability, resamp's load resistors drawn short by sndr, an
input-quad finger on the wrong drain by LVS, and the sequencer's second decision weighted by 4 by
logic_bench.

The CI run is `.ci/run` on a clean clone of commit 4177638, which has the circuits and benches of
this revision, on 8 cores with a few runs outside CI at low priority beside it. It ended
in SIGNOFF PASS for signoff/resamp.toml and SIGNOFF OPEN for signoff/tafcyc.toml, with
trim_testmode open, and took 43.6 min of wall time and 251.3 CPU-minutes (user
and system time of every tool), over the 200 CPU-minutes that CI keeps to (listed in
signoff/pending). Power at slow and fast, which the specification does not bound, was 3.38 mW and
7.25 mW in the same run.

The converter's codes spread slightly away from mid-scale, because the benches feed the ladder
through 5 Ohm a pin and its span is 0.44 % short; the model has that effect too. At ff, 1.08 V and
70 C, with the code chosen there, the two end levels are 2 LSB off, since the residue amplifier
compresses a 60 mV residue by about 5 % at the low supply. The tester of the test-mode trim stops at its budget of conversions
before it has a code, so trim_testmode has no figure (doc/notes/tester.rst). Runs outside CI are
recorded in doc/runs/, the crossings beyond the three corners among them (doc/runs/crossings.rst).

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
