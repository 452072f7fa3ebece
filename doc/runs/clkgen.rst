Clock generator runs outside CI
===============================

``make clkgen-corners`` runs benches/clkgen_timing.sp with ``signoff sim`` at tt, slow and fast
(folders build/clkgen_tt, build/clkgen_slow and build/clkgen_fast). The sequencer is stood in for by
sources that give NEXT_PHASE a clock early, as the sequencer does, and the outputs carry estimated
switch and comparator loads. Times are from the CLK edge that starts P1 of the second conversion.
Every figure is from the schematic.

=====================================  =======  =======  =======  ======================
Figure                                 tt       slow     fast     Plan
=====================================  =======  =======  =======  ======================
STB rise after the phase edge (ns)     14.94    15.96    14.36    14.3 to 15.5
STB fall after the next edge (ns)      2.24     3.17     1.77
SMP fall after the phase edge (ns)     14.82    15.78    14.27
non-overlap, sampling to hold (ns)     0.60     0.76     0.52     at least 0.3
non-overlap, VCMI plates to hold (ns)  0.72     0.95     0.62     at least 0.3
hold switch closes after CLK (ns)      1.26     1.79     1.01
sampling switch closes after CLK (ns)  1.15     1.61     0.93
=====================================  =======  =======  =======  ======================

The strobe misses the plan's window at slow by 0.46 ns. Between the falling CLK edge and STB the
strobe passes an inverter, an rppd-cap_cmim delay of about 2 ns, two inverters, a NAND and the
driver, and the total spreads from 1.86 ns (fast) to 3.46 ns (slow). The RC part alone spreads by
the ratio of the corner passives (1.5), and the receiving inverter after the RC adds 0.12 ns at
fast but 0.53 ns at slow, because its input ramps slowly. The window is 1.2 ns wide, so the delay
line needs a receiver with hysteresis or a delay that tracks less with the supply. This stays open
in signoff/pending. A late strobe lengthens the S/H settling and shortens the amplifier's time,
which the trim absorbs at that corner.
