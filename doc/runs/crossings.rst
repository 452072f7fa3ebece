Crossings beyond the three corners
==================================

Each block's shortest bench ran once at five crossings of process, supply, temperature and passives
that the three locked corners leave out. ``make crossings`` runs them from
``signoff/crossings/crossings.toml``, which includes the converter's configuration and adds the
corners below, and leaves each run in ``build/crossings/CORNER/BENCH`` with its log beside it. The
figures here come from one such run, on the cells of this revision. resamp is the extracted core in
every run; the other blocks are schematics.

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
