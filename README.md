# tafcyc

tafcyc is a 9-bit, 10 MS/s cyclic ADC for one receive channel of a wearable ultrasound patch, on
IHP SG13G2 with the 1.2 V sg13_lv devices. One stage is used three times a conversion. A
flip-around sample-and-hold holds the input or a residue, fourteen dynamic comparators make a
3.5-bit decision on it, and an open-loop residue amplifier multiplies what is left by 8 into the
free capacitor pair of the S/H. The residue is formed in the charge domain on one coupling
capacitor a side, and a 5-bit switched-degeneration trim sets the residue gain in 0.3 % steps.

This is a first cut of the whole converter in hand-written SPICE with its sequencer in
SystemVerilog. It converts at the typical corner. Corners, mismatch, layout, the model and the
logic flow are still open, and every open item is listed in `signoff/pending`.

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

Every figure below is from the schematic (estimated wire loads and cap_cmim bottom plates, no
layout extracted yet), from one `.ci/run` on a clean clone (`signoff run signoff/tafcyc.toml`,
report in `build/signoff/tafcyc/report.json`). That run took 14 min 41 s of wall time on 8 cores and ended in SIGNOFF OPEN.
No figure comes from the model or an extracted layout yet.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| sh_settling (mV) | at most 1 | 0.21 | 0.14 | 0.09 | met |
| sh_loop_stability (deg) | at least 60 | 71.4 | 63.2 | 62.0 | met |
| sh_cm_stability (deg) | at least 45 | 52.2 | 56.2 | 48.7 | met |
| residue_gain at the chosen code | 7.968 to 8.032 | 7.989 (code 14) | 7.141 (code 31) | 8.002 (code 7) | open |
| resamp_cm_stability (deg) | at least 45 | 64.3 | 71.1 | 60.6 | met |
| comparator_offset, 30 samples (mV) | at most 6 | 5.36 | | | met (judged at tt) |
| bias_startup (us) | at most 5 | 0.91 | 0.92 | 0.91 | met |
| convert_typical (LSB) | at most 2 | 13 | | | open |
| convert_corners (LSB) | at most 2 | 13 | 36 | 6 | open |
| power (mW) | at most 8 | 3.24 | | | met |
| overrange, project row (LSB) | 0 | 0 | | | met |
| convert_12m5, stretch (LSB) | at most 2 | 27 | | | printed |
| trim_testmode, sndr, model_agreement, logic rows | | | | | not built yet |

The planted fault `small_miller_cap` (Miller capacitors at a tenth of their size) is caught by
sh_loop_stability at every corner (-26.9 deg at slow). Runs outside CI are recorded in `doc/runs/`
(clock generator corners, comparator offset and kick, tapsel words and timing).

The converter converts: within +-100 mV every code is within 1 LSB of ideal at tt. Codes fall
short in proportion to the input, by about 2.6 % at tt, so the ends of the range miss by 13 LSB.
The cause of that shortfall is not found yet. At slow the residue amplifier's untrimmed gain is
15 % low, which the trim cannot reach. Every open item and its reason is in `signoff/pending`,
which `make check` prints.

## Getting started

The project needs ngspice (45) with its XSPICE d_cosim, Icarus Verilog, Python 3.11 with pip, the
IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's
sign-off tool: it judges every row of the specification from the project's own benches. Only a
run whose last line is `SIGNOFF PASS` is signed off. While rows stay open the last line reads
`SIGNOFF OPEN`.

Convert the sixteen levels at the typical corner and print the codes:

    make levels

Pass the tests (pytest on the measurement code, then `signoff run` on every configuration in
`signoff/`, then the open items):

    make check

`.ci/run` installs what the project uses and runs `make check`. Both make targets install the
Python packages of `requirements.txt` first.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `tafcyc.spice` |
| rtl/ | the sequencer and the flat-bus wrapper that d_cosim drives |
| benches/ | ngspice decks, one a bench |
| tafcyc/ | measurement code: command benches and post scripts |
| tests/ | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | the design review, design notes with the failures met, and records of runs outside CI |
