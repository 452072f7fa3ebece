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

RESULTS_TABLE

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
