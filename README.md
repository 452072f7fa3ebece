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
| sh_settling (mV) | at most 1 | 0.086 | 0.074 | 0.038 | CI | met |
| sh_loop_stability (deg) | at least 60 | 69.3 | 71.9 | 64.1 | CI | met |
| sh_cm_stability (deg) | at least 45 | 51.6 | 55.3 | 49.9 | CI | met |
| residue_gain at the chosen code | 7.968 to 8.032 | 7.989 (code 13) | 7.995 (code 30) | 7.986 (code 6) | CI, extracted | met |
| resamp_cm_stability (deg) | at least 45 | 83.9 | 88.1 | 76.8 | CI, extracted | met |
| comparator_offset, 30 samples (mV) | at most 6 | 3.31 | 3.01 | 4.50 | CI at tt; slow and fast from build/h_dec2/off2_CORNER | met (judged at tt) |
| bias_startup (us) | at most 5 | 0.912 | 0.915 | 0.908 | CI | met |
| convert_typical (LSB) | at most 2 | 1 | | | CI | met |
| convert_corners (LSB) | at most 2 | 1 | 1 | 1 | CI | met |
| power (mW) | at most 8 | 4.94 | | | CI | met |
| trim_testmode (steps) | at most 1 | none | none | none | CI | open |
| sndr (dB), model | at least 50 | | 52.79 | | CI, model | met |
| model_agreement (LSB rms) | at most 0.5 | 0.25 | 0.71 | 0.00 | CI, model and transistors | open (missed at slow) |
| logic_bench, logic_bench_coverage, logic_reset | 0, 1000, 0 | 0, 1500, 0 | | | CI, Icarus | met |
| logic_setup_slack, logic_hold_slack (ns) | at least 0 | 5.40, 0.062 | | | CI, routed sequencer | met |
| logic_route (violations) | 0 | 0 | | | CI, routed sequencer | met |
| overrange, project row (LSB) | 0 | 0 | | | CI | met |
| sndr_stretch (dB), model | at least 53 | | 52.79 | | CI, model | printed |
| convert_12m5, stretch (LSB) | at most 2 | 1 | | | CI | printed |

resamp as drawn passes DRC (the kit's KLayout deck) and LVS (156 devices, 17 ports), and carries
1.8 pF of extracted wiring capacitance; signoff/resamp.toml judges residue_gain on the extracted
core alone. The residue gain is the slope over residues of +40 mV and -40 mV, and the extracted
output offset is 0.3 mV to 0.6 mV at code 16. Four planted faults are caught: Miller capacitors at
a tenth of their size by sh_loop_stability, resamp's load resistors drawn short by sndr, an
input-quad finger on the wrong drain by LVS, and the sequencer's second decision weighted by 4 by
logic_bench.

The CI run is `.ci/run` on a clean clone of this revision, alone on the machine (8 cores). It ended
in SIGNOFF PASS for signoff/resamp.toml and SIGNOFF OPEN for signoff/tafcyc.toml, with
trim_testmode and model_agreement open, and took 31.3 min of wall time and 187.7 CPU-minutes (user
and system time of every tool), within the 40 min and 200 CPU-minutes that CI keeps to. Power at
slow and fast, which the specification does not bound, was 3.33 mW and 7.15 mW in the same run.

The converter's codes spread slightly away from mid-scale, because the benches feed the ladder
through 5 Ohm a pin and its span is 0.44 % short; the model has that effect too. At slow the model
still reads six of the middle levels one code further from mid-scale than the transistors do, which
misses model_agreement there. The tester of the test-mode trim stops at its budget of conversions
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
