Residue amplifier
=================

resamp multiplies the residue by 8 into the sampling pair of the S/H. While SMP is high, the bottom
plates of the two 0.6 pF coupling capacitors follow VSH through bootstrapped NMOS switches and the
gates are held at VGCM, with an equalising switch between them. At the strobe the gate switches open
first and the plate switches a few tenths of a nanosecond later, then tapsel puts one ladder tap on
each plate. The gates move by alpha times the residue, and a cascoded PMOS split-tail pair with rppd
degeneration amplifies that step into NMOS loads and a differential rppd load. The degeneration
carries the 5-bit trim, where bit k adds 2^k units of conductance across it. A CMFB amplifier
compares the centre of the differential load with VCMR, and two unit currents into that centre hold
the outputs about 0.1 V below VCMR, near 0.4 V.

The output common mode is set by the headroom at 1.08 V. A positive output of 0.65 V (a 60 mV
residue) leaves the tail, the input device and the cascode about 0.35 V together, while a negative
one of 0.15 V must still keep the NMOS loads saturated. With the outputs at 0.5 V the cascode and
the input device went into triode for every positive residue above about 30 mV at 1.08 V, and the
residue gain fell with the supply (see the gain at 1.08 V under Problems met).

The port list is unchanged.

==========================  =====  ==================================================
Port                        Dir    Description
==========================  =====  ==================================================
VSHP, VSHN                  in     S/H output
BOTP, BOTN                  inout  coupling-capacitor bottom plates, tap bus
OUTP, OUTN                  out    residue output into the S/H sampling pair
T4 .. T0                    in     trim code, VDDD levels, 16 nominal
SMP                         in     high: plates track VSH and gates held
VCMR                        in     output common-mode reference (ladder node 10)
IBN                         in     10 uA from the bias cell, used for start-up only
VDDD, VDDA, VSS             power  switch drive and bootstraps on VDDD, amplifier on VDDA
==========================  =====  ==================================================

Bias
----

The pair's transconductance is set by a servo rather than by the bias cell. A replica pair of two
input units (2.5u each, one 32nd of a side) runs at the pair's current density from two tail units
on PQ, the gate of every tail in the cell. One replica gate sits at VGCM, the other 26 mV to 32 mV
higher, because a unit current of about 3 uA flows through XRR (9.5 kOhm) above VGCM. Two units of
the same cascoded PMOS mirror feed the comparison node EQ, where the servo balances them against the
replicas' current difference. The replica pair's transconductance is therefore held at 2/R, whatever
the device law, and gm*R of the input pair follows, which the gain needs because its load and
degeneration are rppd too. The first cut of this loop was a cascoded beta multiplier, which held
gm*R only to about +-5 % at the corners and +-10 % at the passive crossings (see the attempts
below).

Every other bias is a replica of one side at the same density: VGCM and VCAS (three units, so that
VGCM recovers quickly after the gates' common-mode kicks), the load diode NLD and the bleed diode
NBL. The tails work in triode at about 0.1 V, which is all the stack leaves at 1.08 V, and the
replicas' tail units see the same drain voltage, so their currents still track.

Three quarters of the tail current (24 of its 32 units) leave at the cascode source through a
bleed, so the cascodes and the NMOS loads carry a quarter. Their saturation voltages then leave
room for the outputs' whole swing at 1.08 V, and their output resistance stays high against the
rppd load. Without the bleed the loads' ro was half the output conductance, and the gain followed
neither R nor gm (+17 % at ff with wcs passives). The fixed load (XMLD to XMLP, 4 to 21 fingers)
carries about 5 units, and the CMFB controls the rest through short devices, because the loop gain
is set by that share and not by the CMFB's own current. The loads are wide (84u, L = 1u), and the
cascodes 180u, for low saturation voltages at 1.08 V (see the gain at ff, 1.08 V, 70 C under
Problems met).

Start-up comes from IBN. While NB is low, IBN lifts the gate of XMSU, which pulls PQ down; once the
bias runs, XMSD (a copy of the NB diode) sinks IBN's 10 uA and XMSU is off.

Switches
--------

The plate switches are 6u NMOS devices whose gate is bootstrapped from a 0.3 pF capacitor, charged
to VDDD while SMP is low and placed between VSH and the gate while SMP is high. Vgs stays between
0.89 V (slow, extracted) and 1.13 V (fast, schematic), boot_vgs_max below, which keeps every oxide
within VDDD and the switch near 0.25 kOhm at every level at slow. BOFF and BON, made from SMP and a delayed copy, make
sure that the capacitor's bottom plate is never grounded while the switch still connects it to VSH.

At BON's rise XBJP pulls BZP, the gate of XBEP, onto the bottom plate, which floats at that moment,
while XBGP still holds BZP on the top plate until BGP rises. XBJP is therefore 4u wide against a
1u/0.26u XBGP, so it wins at once. With two 1u devices the switch never turned on at slow in the
extracted core (see Problems met).

Beside each bootstrapped switch sits a small transmission gate (1u/2u) on BOFF, which keeps the
plate on VSH at the operating point, and an off 0.15u NMOS from the discharge node to ground gives
the bootstrap island its DC path. Without them the island and the plates have no DC path while SMP
is high, and the whole converter's operating point failed (gmin stepping, source stepping and the
transient fallback). A first leak gated from NB coupled the discharge node into the bias and cost
0.1 ns of settling and 0.5 % of gain.

The gate hold uses 4u NMOS switches to VGCM and a 4u equalising switch between the gates. VGCM is
low (0.33 V at slow, 0.70 V at fast), so the NMOS switches keep at least 0.6 V of Vgs.

Testbenches
-----------

``resamp_trim`` is a command bench. tafcyc.resamp_trim runs the plain deck benches/resamp_trim.sp
once per case, with the case's ``.param`` lines appended, and reads the printed figures. Each run
starts at the end of the previous amplify window, with the plates on the previous level's taps, so
the bootstrap capacitors are charged in simulation. Tracking starts 2.4 ns before the phase edge, as
at the start of P1 where the gates are held through the whole step, VSH then steps by 0.5 V with a
1.5 ns time constant, and the strobe and tap closing follow the corner.

========  ===========  ============
Process   Strobe (ns)  Taps (ns)
========  ===========  ============
tt        14.9         16.1
ss        15.5         17.4
ff        14.3         15.3
========  ===========  ============

On an extracted netlist, whose devices are numbered and split into fingers, the bench finds the
coupling capacitor by its plates and the tail, input device and cascode by their drain, gate and
source, and probes one finger of each.

The runs are two for each of the 32 codes (level 0, residues of +40 mV and -40 mV), levels -7, -2,
0, +2 and +7 with a 31.25 mV residue and the sampling switch kept closed, one run with a 62.5 mV
residue that puts the positive output at its highest (about 0.65 V) for the stack headroom, and one run where VSHP falls
from 0.85 V to 0.55 V for the plate switch. The gain is the slope of the held output against the
plate step between the two runs of a code, and the output offset is what is left at zero residue.
The bench prints the offset at code 16 and the largest one over the codes. The settled fraction is the output at the phase edge over its final
value, and the time constant comes from the remaining error 2.5 ns and 4.5 ns after the taps close.
benches/resamp_trim_startup.sp ramps both supplies in 1 us and prints the time from the end of the
ramp to 98 % of the final supply current.

The fixture's tap switch is a stand-in, marked as such in the deck, until tapsel is redesigned: its
gate is boosted as a bootstrap would boost it, and the plate behind 750 Ohm settles with 0.27 ns at
slow. The residue is sampled onto a 0.5 pF cap_cmim pair with its far plates on VCMI through a plain
300 Ohm switch, about what sh_caps' bootstrapped 4 um NMOS is at slow, so the held value is the
amplifier's output as the switch opens. An earlier stand-in, a transmission gate with both gates
boosted by 0.25 V, read the gain about 1 % high at tt and ff (see the gain at ff, 1.08 V, 70 C under
Problems met).

``resamp_cm_loop`` measures the output impedance twice, as it is and with NCTL frozen by 1 F, and
gives T = Zopen/Zclosed - 1 by Blackman's relation. The bootstrap capacitors float while SMP is
high, so the deck sets ``rshunt`` to 10 GOhm, which gives every node a DC path and no corner falls
back to a transient operating point.

benches/resamp_noise.sp is a ``.noise`` deck of the amplify state: taps closed, sampling switch
closed, and the floating gates on a noiseless 10 MOhm to VGCM. The output noise from 100 kHz to 20
GHz is divided by the gain at 1 MHz. It is not a signoff bench. rppd is noisy in ``.noise``: one 0.5
kOhm unit gives 2.88 nV/sqrt(Hz) against 2.94 nV/sqrt(Hz) from 4kTR.

Results
-------

Extracted core, gain as a slope
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These come from ``signoff sim signoff/tafcyc.toml resamp_trim --corner CORNER`` on this revision
(extracted core, residue sampled through the deck's plain 300 Ohm switch, two runs a code). On a
part the code is chosen on the converter itself (the datasheet's Trim in test); these are the
fixture's gains. Headroom is drain-source voltage less PSP's saturation voltage with the positive
output at its highest (a 62.5 mV residue).

===============================  =======  =======  =======
Figure                           tt       slow     fast
===============================  =======  =======  =======
gain at the chosen code          8.009    7.986    8.015
chosen code                      8        11       6
gain at code 16 (untrimmed, %)   +3.13    +1.58    +4.06
output offset at code 16 (mV)    0.49     0.27     0.60
gain at code 0                   7.681    7.569    7.762
gain at code 31                  8.567    8.439    8.637
smallest step (%)                0.201    0.201    0.195
largest step (%)                 0.614    0.609    0.603
alpha                            0.811    0.827    0.792
settled at the phase edge        0.99802  0.98706  0.99992
output time constant (ns)        1.38     1.61     1.16
gate leftover, worst run (ppm)   8.2      5.8      12.1
bootstrapped Vgs, peak (V)       1.00     0.89     1.09
highest positive output (V)      0.652    0.668    0.639
tail headroom (mV)               -194     -161     -234
input device headroom (mV)       +22      +11      +27
cascode headroom (mV)            +61      -7       +131
power (mW)                       2.88     2.06     3.90
start-up after the ramp (us)     1.00     1.73     0.58
===============================  =======  =======  =======

The settled fraction is the lowest at level -7 and the highest at +7 (slow: 0.98706 and 0.99195).
The supply and temperature crossings are in doc/runs/crossings.rst. At the passive crossings
residue_gain misses with this revision: 7.946 at code 31 at ss with bcs passives (1.08 V, -10 C)
and 8.107 at code 0 at ff with wcs passives (1.32 V, 70 C), from the resamp_trim runs of ``make
crossings`` at slow_bcs and fast_wcs.

Extracted core, gain from one residue
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures came before the hold clock was moved and the loads lengthened, and their gains count
an output offset of about 9 mV as gain (see the gain read from one residue under Problems met).
The layout is described in doc/notes/resamp_layout.rst. The extracted figures come from ``signoff
sim signoff/resamp.toml resamp_trim --corner CORNER --out build/h_layout/v2_CORNER -j 1``, and the
schematic ones from the same command with ``--schematic --out build/h_layout/s2_CORNER``. Both are
this revision, whose schematic holds no estimated wire or bottom-plate capacitors any more.

===============================  =======  =======  =======  =======  =======  =======
Figure                           tt       slow     fast     tt       slow     fast
                                 extr.    extr.    extr.    sch.     sch.     sch.
===============================  =======  =======  =======  =======  =======  =======
gain at the chosen code          8.009    7.996    7.995    8.004    7.835    8.001
chosen code                      10       26       2        24       31       15
gain at code 16 (untrimmed, %)   +1.90    -2.22    +4.88    -1.75    -4.97    +0.27
gain at code 0                   7.695    7.399    7.920    7.429    7.198    7.583
gain at code 31                  8.414    8.067    8.660    8.107    7.835    8.273
smallest step (%)                0.171    0.166    0.171    0.168    0.163    0.167
largest step (%)                 0.481    0.464    0.482    0.471    0.455    0.471
alpha                            0.838    0.848    0.825    0.807    0.823    0.788
settled at the phase edge        0.99748  0.99783  0.99739  0.99794  0.99831  0.99785
output time constant (ns)        1.27     1.50     1.10     1.22     1.45     1.04
gate leftover, worst run (ppm)   8.2      5.8      12.1     8.1      5.4      12.0
bootstrapped Vgs, peak (V)       1.00     0.89     1.09     1.04     0.94     1.13
stack headroom, worst (mV)       -198     -165     -237     -198     -165     -237
power (mW)                       2.76     1.98     3.74     2.76     1.99     3.73
start-up after the ramp (us)     1.01     1.73     0.58     1.00     1.72     0.58
===============================  =======  =======  =======  =======  =======  =======

residue_gain is met on the extracted core at every corner. The extracted devices carry
``pre_layout=0``, which drops the transistor model's own overlap and fringe capacitance, while the
extraction adds the wiring. alpha is therefore about 0.03 higher than on the schematic, and so is
the gain, by 3.7 % at tt. The load resistors are set on the extracted core, which leaves the
schematic 1.75 % low at tt and out of the trim's reach at slow (7.835 at code 31).

We placed the extracted gain at code 16 at +1.9 % at tt rather than on 8.000. On the extracted core
slow sits 4.0 % below tt and fast 2.9 % above, and the trim reaches 3.1 % up from code 16 at slow
but 5.6 % down at fast. With 8.000 at tt, code 31 at slow would give about 7.92 (scaled from the
runs above, not simulated). The setting keeps about 1 % in hand at both ends (8.067 at code 31 at
slow, 7.920 at code 0 at fast).

The CM loop on the extracted core (build/h_layout/cml_CORNER) has 84.0, 88.3 and 77.0 degrees of
phase margin at tt, slow and fast, with 17.3 to 17.6 dB of loop gain.

Schematic before the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below belong to the revision before the layout (load resistors 10.25u, XBJP 1u, XBGP
0.13u long), with estimated wire loads and bottom plates. resamp_trim from ``signoff sim
signoff/tafcyc.toml resamp_trim --corner CORNER --out build/h_resamp/final_trim_CORNER -j 1``,
resamp_cm_loop from the same command with ``--out build/h_resamp/cml_CORNER``. The passive crossings
(ss with bcs passives at -10 C and 1.08 V, ff with wcs passives at 70 C and 1.32 V) ran by hand with
the same header but those passive libraries: tafcyc.resamp_trim with SIGNOFF_* set (folder
build/h_resamp/cross/trim_CORNER) and the CM-loop deck in build/h_resamp/cross.

===============================  =======  =======  =======  ========  ========  ============
Figure                           tt       slow     fast     ss, bcs   ff, wcs   Aim
===============================  =======  =======  =======  ========  ========  ============
gain at the chosen code          7.991    7.996    8.007    7.243     8.168     7.968..8.032
chosen code                      14       31       8        31        0
gain at code 16 (untrimmed, %)   +0.42    -3.00    +2.49    -11.7     +8.65     +-3
gain at code 0                   7.595    7.350    7.752    6.766     8.168
gain at code 31                  8.285    7.996    8.455    7.243     8.986
smallest step (%)                0.166    0.162    0.166    0.136     0.178     0.25
largest step (%)                 0.469    0.450    0.470    0.356     0.529     0.35
alpha                            0.802    0.818    0.783    0.781     0.816     >= 0.8
settled at the phase edge        0.99779  0.99818  0.99769  0.99960   0.99635   0.999
output time constant (ns)        1.26     1.49     1.08     0.97      1.52      <= 1.0 at slow
gate leftover, worst run (ppm)   8.1      5.5      12.1     3.2       24.1      <= 500
output while held, peak (mV)     277      239      307      166       445
bootstrapped Vgs, peak (V)       1.04     0.93     1.13     0.90      1.16      <= 1.32
plate lag at release (uV)        2.1      4.3      2.1      2.1       1.3
stack headroom, worst (mV)       -198     -165     -237     -207      -200      >= 0
power (mW)                       2.75     2.01     3.72     2.81      2.74      <= 3 at tt
start-up after the ramp (us)     1.00     1.72     0.58     1.11      0.83
CMFB phase margin (deg)          85.2     89.8     77.4     86.5      79.2      >= 45
CMFB loop gain (dB)              17.3     17.6     17.1     17.1      17.2
output CM error (mV)             -23.3    -12.0    -31.4    +4.0      -43.4
amplifier noise (uV rms)         113      107      123
coupling kT/C (uV rms)           131      122      142
===============================  =======  =======  =======  ========  ========  ============

The settled fraction is the same at every level to within 0.005 % (slow: 0.99818 at -7 to 0.99823 at
+7), so the incomplete settling is a gain error that the trim takes out, and not a level-dependent
one. The stack headroom at slow is -165 mV for the tail, -28 mV for the input device and -55 mV for
the cascode, with the positive output at 0.74 V. The CM loop also ran at slow and hot (96.7 deg),
fast and hot at 1.08 V (101.2 deg) and fast and cold (72.2 deg), all in build/h_resamp/cross, with
no transient operating point anywhere.

The total noise at the input is the square root of the sum of the amplifier and kT/C terms: 173 uV
at tt, 162 uV at slow and 188 uV at fast, within the 0.25 mV budget. These are estimates from
``.noise`` (ngspice devices are silent in transient), run by hand as ``ngspice -b noise_CORNER.sp``
in build/h_resamp/noise.

The CMFB holds the centre of the load at VCMR (0.506 V), and the two shift units hold the outputs
about 0.1 V below it. What the replica-set loads and bleed leave unbalanced, the CMFB's 17 dB take
out for the most part. The output common mode is no item of the table, but it sets the S/H op-amp's
input common mode in a residue hold.

resamp_trim runs 71 transients and the start-up ramp a corner.

Items not met
-------------

Each of these had three recorded attempts. The figures are from the schematic through the
resamp_trim fixture, run by hand in build/h_resamp/scratch while designing.

**Output time constant at slow (1.0 ns).** The best is 1.30 ns. Attempt 1 (beta-multiplier bias, no
bleed, 90u pair) reached 1.38 ns at slow for a gain of 8.6. Attempt 2 added the bleed and a
low-impedance VGCM and reached 1.30 ns (settled 0.99862). Attempt 3, the servo design kept here,
reaches 1.49 ns, because its tail current at slow is set by gm*R and not raised by the bias cell's
current. With alpha at least 0.8 the input devices (L = 0.13u) can be at most about 90u wide,
because their overlap capacitance alone is about 1 fF/um. A sweep of the pair with ideal bias showed
that the gain-bandwidth product then stays near 8/ns at the 1.1 mA a side that 3 mW allows, falls by
about 1 + gm*Rs/2 with degeneration, and gains little from more current, since at 1.08 V the input
device sits near its saturation voltage. With this revision the time constant is 1.61 ns at slow
on the extracted core, and the output at the phase edge is 0.98706 (level -7) to 0.99195 (level
+7) of its final value there, against 0.999. An earlier reading of about 0.997 compared the output
with its value after the sampling gate had opened and kicked it, not at the phase edge.

**Untrimmed gain within +-3 %.** With this revision the gain at code 16 on the extracted core is
+3.1 %, +1.6 % and +4.1 % at tt, slow and fast, -1.2 % to +5.9 % over the supply and temperature
crossings, and -4.0 % and +9.4 % at the passive crossings (ss with bcs, ff with wcs), where
residue_gain misses (7.946 at code 31 and 8.107 at code 0). The paragraph below is the history of
the bias. In the revision before the layout the three corners held -3.0 % to +2.5 %, the
crossings -11.7 % and +8.7 %, and the residue_gain row missed there (7.244 at code 31 and 8.168 at
code 0). Attempt 1, a cascoded beta multiplier with K = 4: corners -4.4 % and
+5.0 %, crossings -15.5 % and +14.0 %. Its gm*R moved with process and supply by about +-5 % and did
not improve with K from 1.5 to 8 or with more drain voltage on the replicas. Attempt 2, the
transconductance servo at 1.27 mA a side: corners -6.2 % and +4.5 %, crossings -21.8 % and +12.3 %,
with the cascode squeezed to 0.19 V at ss with bcs passives. Attempt 3, the servo with a lower
target and more drain voltage for the cascode: the figures in the table. At the operating point the
servo holds gm*R within -2.2 % to +2.5 % in all five cases. What is left at the crossings is alpha
(cap_cmim moves by +-10 % against the MOS capacitance, about 2.5 % of gain) and the output
resistance of the cascodes at ss with bcs passives, where the larger current leaves VCAS at 0.09 V.
On the extracted core the corners themselves spread wider, from -2.2 % at slow to +4.9 % at fast
with tt at +1.9 %, so fast misses +-3 % there too. The trim still reaches 8 at all three corners.

**Trim step 0.3 % +- 0.05 %.** The steps fall from 0.61 % at code 0 to 0.20 % at code 31 at tt
over an 11.5 % range (0.18 % to 0.72 % over the corners and crossings), and stay monotonic. The
degeneration is only a small part of the resistance on the input side (x = gm*Rs/2 was near 0.3 at
code 16 with the 125 Ohm base), so equal conductance steps give gain steps that shrink as the degeneration
falls. Attempt 1 (unit 0.5 kOhm, base 71 Ohm) gave 0.20 % to 0.11 % over a 4.7 % range. Attempt 2
(unit 0.24 kOhm, base 125 Ohm) gave 0.93 % to 0.22 % over 15 %. Attempt 3 (unit 0.32 kOhm, base 125
Ohm) gave 0.47 % to 0.17 % over a 9.1 % range; the base is now 150 Ohm, for the trim's reach over
the supply and temperature crossings (see the gain at ff, 1.08 V, 70 C under Problems met). The
ratio of the last step to the first depends only
on x (about 0.74 at x = 1 and 0.85 at x = 3), and a larger x costs the settling above in proportion.

**Stack headroom at 1.08 V.** With 0.75 V out (the plan's output range), the tail, input device and
cascode have 0.33 V together, while each needs 0.12 V to 0.22 V in PSP's saturation voltage at
useful densities. The outputs now sit near 0.4 V, so the highest output is about 0.65 V (see the
gain at 1.08 V under Problems met). With it, at 1.08 V the input device has +6 mV to +15 mV and the
cascode -7 mV (slow) to -69 mV (fast_hot_low) on the extracted core. Before that, the
attempts moved the share between input device and cascode with XRC at slow (positive output at 0.74
V): 12u gave the input -6 mV and the cascode -72 mV, 9u (kept) -28 mV and -55 mV, 7u -44 mV and -43
mV at a 3 % lower gain. The tail stays at -163 mV to -168 mV in all three, since it works in triode
by design and is matched by the replicas.

**Alpha at fast.** 0.783 at fast and 0.781 at ss with bcs passives. Attempt 1 (90u pair) gave 0.772
at tt, attempt 2 (80u pair, beta-multiplier bias) 0.798 at tt, attempt 3 (80u pair, servo bias)
0.802 at tt and 0.783 at fast. A narrower pair loses more in gm, and so in settling, than it gains
in alpha.

Problems met
------------

**Bootstrap at slow, extracted.** On the extracted core at slow the plate switches never turned on
(largest bootstrapped Vgs -0.27 V at code 16, build/h_layout/dbg/ext_slow), and the bench stopped
with "the output does not settle exponentially". When BON rose, XBJP (1u) pulled BZP towards the
floating bottom plate against XBGP (1u), which stays fully on while BGP is low. BZP fell only to
0.54 V, the bottom plate rose instead and BGP stayed near 0.15 V. The 9 fF of wire on BZP tipped it,
and taking that wire off alone gave 0.89 V (build/h_layout/dbg_slow/z.sp). XBJP is now 4u and XBGP
0.26u long, which gives 0.89 V at slow on the extracted core.

**Operating point at slow.** With the bootstrap changes, the schematic's run at level +7 at slow
failed its operating point (gmin stepping, source stepping and the transient fallback all ended in
NaN, build/h_layout/s1_slow). While SMP is high the bootstrap islands are held only by off-state
leakage, and 11 of the 36 runs before it had already needed the transient fallback (30 of 41 in the
revision before). Changing any one of the three new sizes back let it converge, so it was no fault
of one device. The deck now gives the islands a nodeset at the charged state, from the run's
previous VSH. That run then converges in dynamic gmin stepping, with the same gain within 3e-5 as
when started another way (build/h_layout/opdbg), and 2 of the 41 runs at slow still need the
transient fallback (build/h_layout/s2_slow). With the outputs moved to 0.4 V, the run at code 31 at slow
failed every stepping and the transient fallback in CI, and the deck now gives every node 100 GOhm
to ground, with which dynamic gmin stepping converges and the gain moves by about 1e-4.

**Gain on the extracted core.** Extracted devices carry ``pre_layout=0``, which drops the model's
own gate overlap and fringe capacitance. alpha rose from 0.807 to 0.837 at tt and the untrimmed gain
to +4.7 % at tt and +7.8 % at fast, where even code 0 gave 8.142. The load resistors went from 10.25u
to 9.8u, set on the extracted core (and later to 10.1u, see the gain read from one residue). The schematic, which keeps the model's own
capacitance, now sits lower (see Extracted core above).

**Gates drifting with the bias.** VGCM came from a single replica at 30 uA, about 4 kOhm, and held
both gates, 1.4 pF, so a common-mode kick took 7 ns to recover and at slow the gate common mode was
still 50 mV off at the strobe. The tails are in triode, so that moved the pair's current and the
gain. The VGCM branch now runs three units.

**Bench start.** Before the cell had a DC path for its bootstrap island, the operating point left
the plates 0.3 V away from VSH and the first window kicked the gates by 0.27 V. A seed with ``.ic``
mended the bench, and the helper switches now mend the cell, so the deck needs none and charges the
capacitors in a real amplify window with the plates on the previous level's taps. An earlier fixture
left the plates floating in that window, and another put both previous taps at 0.6 V, a 0.46 V
residue that overloaded the pair. The IBN stand-in once pushed its 10 uA the wrong way, so no run
had a start-up current until it was turned round, and ``.param`` lines must follow the deck's
defaults, since the last one wins.

**Load resistance from the devices.** With the loads at 1.1 mA their ro (about 2.3 kOhm) was most of
the output resistance, so the gain followed (gm/I)*V_A and went +17 % at ff with wcs passives. The
bleed at the cascode source fixed it. Its first reference, an L = 1u diode at 0.45 V against the
bleed's 0.8 V, took 15 % too much current and the output common mode fell to 0.34 V. The bleed now
has its own L = 2u reference.

**CMFB.** With 15 % of the load current under control the loop gain was 16 dB and the output sat 43
mV low, and at slow the NCTL pole left 35 deg. The controlled share is now about 40 %, on short
devices with a wide diode.

**Servo.** Its first reference ratio came from two NMOS sinks at different drain voltages and varied
from 2.07 to 2.39. It now comes from one cascoded PMOS mirror on its own diode (PD), after PQ itself
proved too strongly driven at ss to bias it. The comparison mirror's output sat 0.2 V above its
diode, worth 15 % of the difference current, until the mirror was made long and wide and XMNE was
sized to put EQ near N1. The start-up sensor was at first too weak to sink IBN at the normal NB, so
the start-up fired again and again, and the loop itself rang with 0.6 pF on EQ and still did at 3.75
pF at fast. It has 7.8 pF now.

**Converter operating point.** With the first bootstrapped switches the whole converter's operating point
failed at tt, while it converged with the committed cell. The bootstrap island and the plates had
no DC path while SMP is high. The helper gates and the off leak give them one, and the operating
point again converges by source stepping.

**rppd range warnings.** OSDI's 'V(i1,c) voltage is greater than specified by vmax' comes from
r3_cmc, whose default vmax is 9.9e9 V, and the kit's rppd card sets no vmax. They appear only during
the first Newton iterates of an operating point, before dynamic gmin stepping converges (2 of 39
runs at slow, none at tt and fast, none in the CM-loop deck). The converged operating points are
normal, so the warnings are left as they are.

**Gain read from one residue.** The gain was first the held output over the plate step of a
single run at +40 mV, which assumed no output offset. The extracted core has one. At code 16 at tt
(the deck of ``signoff sim signoff/tafcyc.toml resamp_trim --corner tt``, run again by hand at
-40 mV) the held output was +325.820 mV at +40 mV and -307.601 mV at -40 mV, a slope of 7.918 and
an offset of +9.1 mV at the output, while the schematic gave +314.154 mV and -314.597 mV (7.860 and
-0.2 mV). The single run read the offset as 2.8 % of extra gain, so the trim search chose code 10,
whose real gain is about 7.78. The test-mode tester and the reference of normal conversions both
take the gain from a slope and were pointing at a different code. Every code now gets two runs.
The offset came from the hold clock's wiring (doc/notes/resamp_layout.rst), and with that mended
it is +0.3 mV. Read as a slope, the gain at slow reached only 7.873 at code 31, so the load
resistors went from 9.8 um to 10.1 um.

**Simulation cost.** The step limit is 100 ps rather than 25 ps. At code 16 at tt on the
extracted netlist this moved the gain by 4 ppm, alpha by 1e-5 and the settled fraction by 1.4e-4,
and cut a run by about a third. We also tried skipping gmin stepping (``gminsteps=0``), which fails
at tt and fast before source stepping finds the operating point. That saved 2 s a run there, but at
slow source stepping fails as well, and 71 of the 73 runs of the CI run fell back to a transient
operating point, at 22 s a run instead of 6 s, so gmin stepping stays.

**Gain at 1.08 V.** With the outputs at 0.5 V the residue gain followed the supply. At code 16 and
70 C on the extracted core it was 7.373 at 1.08 V and 8.320 at 1.32 V (tt), and code 31 reached
only 7.559 at 1.08 V (``signoff sim signoff/crossings/crossings.toml resamp_trim --corner
typical_low_hot``, and typical_high_hot). A residue of +40 mV put the positive output at 0.66 V,
where the cascode had 0.12 V against a saturation voltage of 0.19 V, and the input device sat just
below its own. The locked corners hid it, since slow pairs 1.08 V with the highest alpha (ss, wcs
passives) and fast pairs 1.32 V with the lowest, and the crossings had run only the CM loop. We
tried, in hand runs of benches/resamp_trim.sp on the schematic at code 16 over the twelve supply
and temperature crossings: an input pair twice as wide at the same density (the supply's share fell
from 12.9 % to 7.6 % at tt and 70 C, but alpha fell to 0.68), a cascode twice as wide at L = 0.26u
(DP fell and the share grew to 22 %), tails twice as wide (the trim range halved, since the tails
shunt the degeneration), and a PMOS-input CMFB at VCMR = 0.4 V (its tail had no headroom at ss and
1.08 V, and the output common mode missed by up to 0.1 V). The kept fix leaves the CMFB as it was
and feeds two unit currents into the centre of the load, which holds the outputs near 0.4 V. The
loads are wider so that they stay saturated at 0.15 V, the load resistors longer (12.9u), and the
spread of the gain at code 16 over the twelve crossings and tt fell from 7.22 to 8.37 (16 %) to
7.70 to 8.45 (10 %) on the schematic, and the trim now reaches the band at every crossing. The S/H's residue hold then sits 0.2 V above VCMI rather than 0.1 V,
so VCMI went from a quarter of the supply to about a fifth (0.25 V at 1.2 V). A sixth (0.2 V) left
the op-amp's DC gain in the input hold at 58.6 dB at fast, and sh_loop could not read it.

**Settled fraction read after the kick.** The settling runs keep the sampling switch closed to
the end, and the settled fraction compared the output 0.55 ns before the end with the output at
the end, after the transmission gate of the old fixture had opened and kicked it. It read about
0.997 at every corner and did not measure settling at the phase edge. The deck now reads the
output at the phase edge (25 ns after the step), which gives 0.99802, 0.98706 and 0.99992 at tt,
slow and fast on the extracted core.

**Gain at ff, 1.08 V, 70 C.** With the outputs near 0.4 V the trim still topped out at 7.905 there
(code 31, ``signoff sim signoff/crossings/crossings.toml resamp_trim --corner fast_hot_low`` on
8443afb with the plain sampling switch). The crossing runs had shown 7.994, because the deck's
sampling stand-in, a transmission gate with both gates boosted by 0.25 V, read the gain about 1 %
high; it is now a plain 300 Ohm switch. The cause was compression at the low supply: over +-10,
+-40 and +-60 mV the gain at code 31 was 8.009, 7.827 and 7.368 on the schematic. With a 60 mV
residue the input device and the cascode sat 28 mV and 27 mV below saturation on the high side,
with the input device's gds at 1.9 mS, and on the low side the NMOS load was in triode at 0.16 V
with 0.55 mS against the rppd load's 0.29 mS. Hand runs of benches/resamp_trim.sp on the schematic
compared the gain at code 31 at ff, 1.08 V, 70 C with that at code 0 at ss, 1.32 V, -10 C, the two
ends of the trim's reach (0.997 before): a bleed of 24 units with a fixed load of 5.25 units and
10.6u load resistors gave 1.009, and the gain from +-10 to +-40 mV then fell by 1.6 % instead of
2.3 %. Trim resistors of 1.8u on top gave 1.016 with larger steps, a 4.4u base degeneration with
them 1.037, and a 180u cascode with them instead 1.025. The kept design has the bleed, the 180u
cascodes and the 4.4u degeneration with the trim resistors as they were (1.037), and 11.1u load
resistors, set on the extracted core.

Not run yet
-----------

Mismatch, and with this revision the noise deck and the CM loop at the crossings, on the schematic
or extracted.
