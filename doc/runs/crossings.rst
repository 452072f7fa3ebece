Crossings beyond the three corners
==================================

Each block's shortest bench ran once at five crossings of process, supply, temperature and passives
that the three locked corners leave out. ``make crossings`` runs them from
``signoff/crossings/crossings.toml``, which includes the converter's configuration and adds the
corners below, and leaves each run in ``build/crossings/CORNER/BENCH`` with its log beside it. The
figures here come from one such run, on the cells of the revision before resamp's outputs moved to
0.4 V and VCMI to a fifth of the supply, and have not been run again since. resamp is the extracted
core in every run; the other blocks are schematics.

============  =======  ======  =====  ==========
Crossing      Process  Supply  Temp.  Passives
============  =======  ======  =====  ==========
slow_hot      ss       1.08 V  70 C   wcs
fast_hot_low  ff       1.08 V  70 C   bcs
fast_cold     ff       1.32 V  -10 C  bcs
slow_bcs      ss       1.08 V  -10 C  bcs
fast_wcs      ff       1.32 V  70 C   wcs
============  =======  ======  =====  ==========

==================================  =========  ============  =========  =========  =========  ==============
Figure                              slow_hot   fast_hot_low  fast_cold  slow_bcs   fast_wcs   Limit
==================================  =========  ============  =========  =========  =========  ==============
sh_settling (mV)                    0.089      0.087         0.028      0.205      0.231      at most 1
sh_loop_stability (deg)             70.2       63.6          67.0       64.3       70.7       at least 60
sh_cm_stability (deg)               56.8       52.7          46.3       51.5       53.6       at least 45
resamp_cm_stability (deg)           96.7       101.8         71.7       85.5       78.6       at least 45
residue_gain at the chosen code                                         7.946      8.107      7.968 to 8.032
comparator_offset, 30 samples (mV)  3.53       4.17          3.37       3.22       4.29       at most 6
comparator decision at 2 mV (ns)    1.39-1.45  0.90-0.94     0.60-0.62  1.37-1.43  0.65-0.68
bias_startup (us)                   0.914      0.912         0.909      0.909      0.913      at most 5
STB after the phase edge (ns)       15.52      14.72         14.33      14.90      15.13      14.3 to 15.5
clock non-overlap (ns)              0.88       0.68          0.44       0.76       0.53       at least 0.3
==================================  =========  ============  =========  =========  =========  ==============

Two blocks miss at a crossing.

The residue gain misses at both passive crossings. Its two cells come from this revision (the
resamp_trim runs of ``make crossings`` at slow_bcs and fast_wcs): 7.946 at code 31 at ss with bcs
passives and 8.107 at code 0 at ff with wcs passives, where the untrimmed gain at code 16 is -4.0 %
and +9.4 %. What is left at these crossings is the coupling factor, since cap_cmim moves against
the MOS capacitance, and the rppd load and degeneration against the transistors
(doc/notes/resamp.rst). The other three crossings run resamp_trim under Supply and temperature
below.

STB lands 15.52 ns after the phase edge at slow and hot, 0.02 ns past the window, since the
strobe's rppd and cap_cmim delay rises with temperature at the slow transistors. Both misses are
listed in signoff/pending.

Supply and temperature
----------------------

The residue gain is read at every crossing of 1.08 V and 1.32 V with -10 C and 70 C for each process,
each with its own passives (tt typical, ss wcs, ff bcs), and the whole converter runs at ff, 1.08 V
and 70 C, where resamp has the least headroom. ``make supply-crossings`` runs them from the corners
of ``signoff/crossings/crossings.toml``, resamp_trim in full (every code, extracted resamp), then
adc_levels and adc_edges with the trim code that resamp_trim chose at that corner (``--at
trim=CODE``). The project row residue_gain_supply judges the gain at the ten crossings. adc_edges
converts eight inputs within 31 mV of full scale (+-497.6 mV to +-469.2 mV), where the first
residue reaches 60 mV, and is judged by the project row convert_edges. The figures below come from
one such run of this revision (``make -j 4 supply-crossings``). The rows marked corner are the same
bench at the locked corners, tt from that run, and slow and fast from ``signoff sim
signoff/tafcyc.toml resamp_trim --corner CORNER``.

==================  =======  ======  =====  =====  =======  =======  =======  =========
Crossing            Process  Supply  Temp.  Code   Gain     Code 0   Code 16  Code 31
==================  =======  ======  =====  =====  =======  =======  =======  =========
typical_low_cold    tt       1.08 V  -10 C  14     7.998    7.502    8.050    8.355
typical_low_hot     tt       1.08 V  70 C   16     7.996    7.517    7.996    8.269
slow (corner)       ss       1.08 V  -10 C  11     7.986    7.569    8.127    8.439
slow_hot            ss       1.08 V  70 C   13     7.995    7.583    8.067    8.345
fast_low_cold       ff       1.08 V  -10 C  18     7.990    7.402    7.942    8.240
fast_hot_low        ff       1.08 V  70 C   20     7.991    7.433    7.908    8.175
tt (corner)         tt       1.2 V   27 C   8      8.009    7.681    8.251    8.567
typical_high_cold   tt       1.32 V  -10 C  5      8.002    7.752    8.401    8.750
typical_high_hot    tt       1.32 V  70 C   4      8.005    7.827    8.400    8.719
slow_high_cold      ss       1.32 V  -10 C  4      8.014    7.803    8.471    8.829
slow_high_hot       ss       1.32 V  70 C   3      8.003    7.864    8.450    8.776
fast_cold           ff       1.32 V  -10 C  7      7.985    7.657    8.290    8.630
fast (corner)       ff       1.32 V  70 C   6      8.015    7.762    8.325    8.637
==================  =======  ======  =====  =====  =======  =======  =======  =========

residue_gain (7.968 to 8.032 at the chosen code) is met at every crossing and corner. The gain at
code 16 runs from 7.908 to 8.471, -1.2 % to +5.9 %, against the plan's +-3 %. Code 31 gives at
least 8.175 (fast_hot_low) and code 0 at most 7.864 (slow_high_hot), so the trim keeps 2.2 % and
1.7 % in hand at the two ends. The steps run from 0.18 % to 0.72 % a code, the largest at code 0
at 1.32 V.

The whole converter with the code chosen at the crossing (schematic blocks and extracted resamp):

============================================  ===========================  ===========
Run                                           Worst code error             Limit
============================================  ===========================  ===========
fast_hot_low, code 20, sixteen levels         1 LSB (+1 at -499.5 mV,      at most 2
at 10 MS/s                                    -1 at -433.1 and +498.5 mV)
fast_hot_low, code 20, sixteen levels         1 LSB                        at most 2
at 12.5 MS/s
fast_hot_low, code 20, adc_edges              1 LSB (-1 at +496.6 mV,      at most 2
                                              +1 at -497.6 mV)
tt, code 8, adc_edges                         1 LSB                        at most 2
============================================  ===========================  ===========

At fast_hot_low the first residue of an input near full scale is about 60 mV, where the residue
gain at 1.08 V and 70 C is still about 4 % below its slope over +-40 mV (7.655 over +-60 mV against
7.991 at code 20, hand runs of benches/resamp_trim.sp on the extracted core). The ends take 1 LSB
of the 2. The model, whose residue gain is linear, agrees with the transistors there within 0.50
LSB rms (model_agreement's limit). The locked corners, where CI judges the converter, do not
include this crossing, and the converter has not run at the other nine supply and temperature
crossings.
