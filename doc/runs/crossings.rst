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
residue_gain at the chosen code                                         7.381      8.258      7.968 to 8.032
comparator_offset, 30 samples (mV)  3.53       4.17          3.37       3.22       4.29       at most 6
comparator decision at 2 mV (ns)    1.39-1.45  0.90-0.94     0.60-0.62  1.37-1.43  0.65-0.68
bias_startup (us)                   0.914      0.912         0.909      0.909      0.913      at most 5
STB after the phase edge (ns)       15.52      14.72         14.33      14.90      15.13      14.3 to 15.5
clock non-overlap (ns)              0.88       0.68          0.44       0.76       0.53       at least 0.3
==================================  =========  ============  =========  =========  =========  ==============

Two blocks miss at a crossing.

The residue gain reaches only 7.381 at code 31 at ss with bcs passives and stays at 8.258 at code 0
at ff with wcs passives. The untrimmed gain at code 16 is -10.1 % and +10.0 % there, while the trim
moves the gain by about -5 % to +3 % from code 16. What is left at the crossings is the coupling factor,
since cap_cmim moves against the MOS capacitance, and the cascodes' output resistance at ss with bcs
passives (doc/notes/resamp.rst). resamp_trim ran in full at these two crossings only; the other
three ran the CM loop, its shortest bench.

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
trim=CODE``). adc_edges converts eight inputs within 31 mV of full scale (+-497.6 mV to +-469.2 mV),
where the first residue reaches 60 mV, and is judged by the project row convert_edges. The figures
below come from one such run of this revision, made before resamp_trim's deck gave every node 100
GOhm to ground, which moves the gain by about 1e-4. The slow and fast corners themselves run in CI.

==================  =======  ======  =====  =====  =======  =======  =======  =========
Crossing            Process  Supply  Temp.  Code   Gain     Code 0   Code 16  Code 31
==================  =======  ======  =====  =====  =======  =======  =======  =========
typical_low_cold    tt       1.08 V  -10 C  19     7.998    7.491    7.938    8.196
typical_low_hot     tt       1.08 V  70 C   25     8.003    7.466    7.855    8.084
slow_hot            ss       1.08 V  70 C   20     7.999    7.533    7.927    8.162
fast_low_cold       ff       1.08 V  -10 C  24     8.000    7.409    7.851    8.106
fast_hot_low        ff       1.08 V  70 C   31     7.994    7.387    7.771    7.994
tt                  tt       1.2 V   27 C   10     8.014    7.692    8.159    8.428
typical_high_cold   tt       1.32 V  -10 C  4      7.994    7.827    8.366    8.668
typical_high_hot    tt       1.32 V  70 C   5      8.007    7.832    8.298    8.565
slow_high_cold      ss       1.32 V  -10 C  2      7.991    7.902    8.458    8.769
slow_high_hot       ss       1.32 V  70 C   3      8.008    7.895    8.376    8.654
fast_cold           ff       1.32 V  -10 C  7      8.009    7.739    8.266    8.562
==================  =======  ======  =====  =====  =======  =======  =======  =========

residue_gain (7.968 to 8.032 at the chosen code) is met at every crossing. The gain at code 16 runs
from 7.771 to 8.458, -2.9 % to +5.7 %, against the plan's +-3 %. The trim has 0.3 % in hand at
fast_hot_low, where code 31 gives 7.994, and 1.6 % at slow_high_cold, where code 0 gives 7.902.

The whole converter at fast_hot_low with code 31 (adc_levels, schematic blocks and extracted resamp):

============================================  ===========================  ===========
Run                                           Worst code error             Limit
============================================  ===========================  ===========
sixteen levels at 10 MS/s                     2 LSB (+2 at -499.5 mV,      at most 2
                                              -2 at +498.5 mV)
sixteen levels at 12.5 MS/s                   2 LSB                        at most 2
eight inputs near full scale (adc_edges)      2 LSB (-2 at +496.6 mV,      at most 2
                                              +2 at -497.6 mV)
============================================  ===========================  ===========

At tt with its code 10, adc_edges gives 1 LSB. At fast_hot_low the middle fourteen levels are within
1 LSB. At both ends the first residue is about 60 mV, where the residue gain at 1.08 V and 70 C is
about 5 % below its slope over +-40 mV (7.35 over +-60 mV against 7.77 over +-40 mV at code 16, hand
runs of benches/resamp_trim.sp on the extracted core), so the ends take the whole of the 2 LSB. The
model, whose residue gain is linear, reads the ends two codes further out, and model_agreement
misses there with 0.83 LSB. The locked corners, where CI judges it, do not include this crossing.
