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

Remaining gain shortfall (open). With the kick gone, the codes at tt fall short in proportion to
the input, by about 2.6 % (13 LSB at the ends, within 1 LSB inside +-100 mV). A residue gain error
would give errors in proportion to the residue, not to the input, so the shortfall sits in the
first stage: the held input against the ladder taps that form the first residue. It has not been
traced yet.
