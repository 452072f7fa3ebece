Residue amplifier
=================

resamp multiplies the residue by 8 into the sampling pair of the S/H. While SMP is high, the
bottom plates of the two 0.6 pF coupling capacitors track VSH and the gates are held at VGCM.
At the strobe the gates are released first and the plates let go of VSH, then tapsel puts one
ladder tap on each plate. The gates move by alpha times the residue, and a PMOS split-tail pair
with cascodes, rppd degeneration and NMOS current-source loads amplifies that step. The
degeneration carries the 5-bit trim, where bit k adds 2^k units of conductance across it.
A CMFB amplifier compares the centre of the differential load with VCMR and steers part of the
load current.

The gate common mode and the cascode bias come from a replica of one twentieth of a side, so
that the tail keeps about 0.15 V and each input device about 0.18 V at every corner. An earlier
version left the input devices 0.12 V, which put them in triode at slow.

Testbenches
-----------

``resamp_trim`` is a command bench. It runs one transient per code and residue sign, 64 in
all, each starting 10 ns into the phase, because until the strobe the circuit sits at its DC
tracking point. The plates see the drawn tapsel switch (6u/12u) behind the ladder's 750 Ohm,
with 120 fF of bus, and the outputs drive the S/H sampling pair as drawn in sh_caps. The strobe
and the tap closing follow the corner.

========  ===========  ============
Process   Strobe (ns)  Taps (ns)
========  ===========  ============
tt        14.9         16.1
ss        15.5         17.0
ff        14.3         15.3
========  ===========  ============

The residue is ±40 mV around level 2 (taps 20 and 12). The gain is the difference of the two
held outputs over the difference of the two plate steps, so the output offset cancels. The
output is read on the hold capacitor after the sampling switch opens at 25 ns, which puts the
incomplete settling of the corner's window into the gain that the trim corrects. Alpha is the
differential gate step over the plate step at code 16, read just before 25 ns.

``resamp_cm_loop`` cannot open the CMFB loop inside the cell. It injects a common-mode current
into both outputs and measures the output impedance twice, once as it is and once with NCTL
frozen by a 1 F capacitor. With the output shorted the loop has no signal, so Blackman's
relation gives T = Zopen/Zclosed - 1. We checked the method on a two-pole loop whose phase
margin is known (84.8 degrees), and it gave the same figure.

Results
-------

Schematic, code chosen at each corner, ``signoff sim`` one corner at a time.

==========================  =========  =========  =========
Figure                      tt         slow       fast
==========================  =========  =========  =========
gain at the chosen code     7.989      7.141      8.002
chosen code                 14         31         7
gain at code 0              7.626      6.483      7.818
gain at code 16             8.035      6.847      8.214
gain at code 31             8.360      7.141      8.525
smallest step (%)           0.242      0.259      0.227
largest step (%)            0.370      0.380      0.351
alpha                       0.837      0.850      0.822
power (uW)                  1078       909        1212
CMFB phase margin (deg)     64.3       71.1       60.5
CMFB loop gain (dB)         18.8       18.9       18.7
output CM error (mV)        -18.6      -27.8      -13.9
==========================  =========  =========  =========

The gain is monotonic in the code at every corner. The coupling kT/C is 0.13 mV rms at the
input. The amplifier's own noise is not measured yet.

Problems met
------------

**Slow-corner gain out of trim reach.** The untrimmed gain at slow is 15% below tt, so even
code 31 gives only 7.14. The window starts 0.9 ns later at slow, which costs about 5% (we ran
slow with the tt window and got 7.17 at code 16 instead of 6.85). The rest is settling. The
output time constant is about 3.1 ns at tt and 3.6 ns at slow, and the plates settle through
the tap switch with about 1.5 ns at slow against 0.3 ns at tt, because a transmission gate at
mid-rail is weak at 1.08 V. A trial with twice the tail current (2.0 mW at tt) raised the slow gain only from 0.85 to
0.90 of the tt gain, because the wider input pair it needs also lowered alpha to 0.73. Closing
the gap needs a faster tap switch and an earlier strobe at slow as well as more bandwidth here.
It is open.

**Trim step not uniform.** A conductance trim across the degeneration gives equal conductance
steps, but the gain step shrinks as the degeneration falls, and more so when 1/gm is a large
part of the source impedance. Here 1/gm of a side (about 210 Ohm) is about as large as half
the degeneration, so the step runs from 0.37% at code 0 to 0.24% at code 31 against the 0.25%
to 0.35% we want. A stronger degeneration evens the steps out but slows the output in
proportion, which makes the slow corner worse. It is open.

**CMFB output 70 mV low.** The load mirror had a 4u/1u diode against 20u/1u loads, which
gave a ratio near 7 instead of 5, so the CMFB pair sat at a 15/35 split to correct it. The
long load gates also put a pole on NCTL near 100 MHz, and the phase margin was 47 degrees.
The loads are now five fingers of the diode with L = 0.5u, which gives -19 mV and 64 degrees
at tt.

**Neutralised pair without cascodes.** We tried removing the cascodes to get headroom at
1.08 V and cancelling Cgd with half-width off devices across to the other output. In PSP
the off device shows mostly gate-to-bulk capacitance, so it added load instead of cancelling,
and the short input devices' ro took a third of the output conductance. Alpha fell to 0.71 and
the gain to 5.1. We went back to the cascodes. A wider input pair (160u) also cost more in
alpha (0.73) than it gained in gm.

**Testbench tap switch.** The earlier bench drove the plates through a 1.5u/3u switch, a
quarter of tapsel's, and used the tt strobe time at every corner. At slow the plates then took
about 5 ns to settle and the gain read 5.2. The bench now uses tapsel's sizes and the
corner's window.

**Noise deck.** The earlier bench also ran a .noise deck that redefined rppd as a plain
resistor. It read 4.3 mV rms at the input, which is not credible, and the deck failed in
some runs. We dropped it, so the amplifier's noise needs a bench of its own.
