Clock generator runs outside CI
===============================

``make clkgen-corners`` runs benches/clkgen_timing.sp with ``signoff sim`` at tt, slow and fast.
The figures below come from ``signoff sim signoff/tafcyc.toml clkgen_timing --corner CORNER --out
build/h_dec2/clk2_CORNER -j 1``. The sequencer is stood in for by sources that give NEXT_PHASE a
clock early, as the sequencer does, and the outputs carry estimated switch and comparator loads.
Times are from the CLK edge that starts P1 of the second conversion, and the SMP return is from
the next edge. Every figure is from the schematic.

=====================================  =======  =======  =======  ======================
Figure                                 tt       slow     fast     Plan
=====================================  =======  =======  =======  ======================
STB rise after the phase edge (ns)     14.77    15.32    14.58    14.3 to 15.5
STB fall after the next edge (ns)      1.67     2.59     1.18
SMP fall after the phase edge (ns)     14.02    14.48    13.83
SMP rise after the next edge (ns)      3.07     4.60     2.28
SMP rise after STB fall (ns)           1.39     2.01     1.10
non-overlap, sampling to hold (ns)     0.60     0.76     0.53     at least 0.3
non-overlap, VCMI plates to hold (ns)  0.72     0.95     0.62     at least 0.3
hold switch closes after CLK (ns)      1.27     1.79     1.01
sampling switch closes after CLK (ns)  1.16     1.62     0.93
=====================================  =======  =======  =======  ======================

The strobe now lands inside the plan's window at every corner. Its delay line is an RC of about
4 kOhm of rppd into 150 fF of MIM, followed by a receiver with a strong PMOS and a weak long NMOS
that trips near VDDD less the PMOS threshold. That point is a larger fraction of the supply at fast than at
slow, which takes out most of the RC's spread between the passive corners. The old receiver, a
plain inverter after a 2 ns RC, put the strobe at 15.96 ns at slow.

SMP now falls about 0.75 ns ahead of the strobe, so resamp has let go of the plates before the
comparators latch, and it returns 1.1 ns to 2.0 ns after the strobe falls, behind a second RC.
The taps open after the strobe falls, once the comparators have reset and the decoder has
followed, so the gap between the tap opening and the SMP return is measured in the tapsel
timing deck (runs record of the decision path), where both are present. There SMP returns
0.52 ns (tt), 0.40 ns (slow) and 0.51 ns (fast) after the tap opens, against at least 0.3 ns,
and the tap opens 1.46 ns, 2.29 ns and 1.02 ns after the S/H's residue-sampling switch has
opened.
