Residue amplifier layout
========================

resamp is drawn by ``layout/resamp.py`` with KLayout Python from the kit's PCells (SG13_dev nmos,
pmos, rppd, cmim and ptap1). The script takes every device's size and nets from
``cells/resamp.spice``, places the devices in rows, wires them and writes
``build/gds/resamp.gds``. ``make build/gds/resamp.gds`` runs it in about 3 s. The same script
with ``-rd picture_path=doc/resamp_layout.png`` also saves the picture of the layout.

Floorplan
---------

The cell is 170.4 um wide and 342.1 um tall, 58,284 um\ :sup:`2` (resamp.area_um2). Every row is
centred on one vertical axis, and the signal rows are mirror images about it, with the P side on
the left and the N side on the right. From the bottom up:

===========================================  ==============================================
Rows                                         Contents
===========================================  ==============================================
1 and 2                                      switch drive and trim inverters, NMOS under PMOS
3 and 4                                      bootstrap capacitors and devices, plate switches
5                                            the two coupling capacitors, side by side
6                                            gate hold switches and the equalising switch
7 and 8                                      input pair as a cross-coupled quad
9                                            tails and the five trim switches in one well
10 and 11                                    degeneration, trim resistors
12 to 16                                     cascodes, bleed, loads, load resistors, CMFB
17 to 19                                     servo, bias, output CM shift, capacitors
===========================================  ==============================================

Each device is one PCell. Its gate fingers are joined by a poly bar with contacts, its sources by
a Metal1 bar below the device and its drains by a Metal2 strap. Every terminal then rises on
Metal2 into the channel above its row, where each net has a Metal3 track. A net that reaches
several channels gets one Metal4 column, which keeps clear of the capacitors that it passes. Supply
tracks and columns are 0.6 um wide, signal ones 0.2 um. A capacitor's bottom plate leaves through
a Metal5 tab and its top plate through a TopMetal1 tab down to a Metal5 island, each with a via
stack to Metal2.

.. image:: ../resamp_layout.png
   :width: 260px

Every run of NMOS gets substrate ties at both ends and after every 12 um of devices. Every run of
PMOS on one body shares one NWell with its own ties, and wells on different nets keep 3.6 um
apart. The input quarters, the cascodes, the replicas and the bootstrap devices have their wells on
their own sources, as in the schematic, so each of them sits in a well of its own.

Matching
--------

The input pair is split into four quarters of 40u/0.13u with 16 fingers. Row 7 holds XMIP, XMIN
and row 8 holds XMIN, XMIP, so each side has its centroid on the axis and one quarter in each
orientation. The gate contacts sit on the inner ends, next to the axis. The two 20 um coupling
capacitors sit side by side just below the hold row, with their top-plate tabs on the inner
edges. GP and GN then have mirrored Metal4 columns 2.2 um either side of the axis and tracks of
equal span, and so have BOTP/BOTN, VSHP/VSHN, DP/DN, SP/SN, OUTP/OUTN and BGP/BGN. HOLD, the
gate of the three hold switches, has its column on the axis, and in the channel above the hold row
its track lies between those of GP and GN (see the output offset under Problems met).

The degeneration row reads dummy, XRS0, XRS1, dummy, XRS2, XRS3, dummy. In the trim row the P and
N branches of each bit alternate in an ABBA order (for bit 0: R0P00 R0N00 R0N01 R0P01 R0P02 R0N02
R0N03 R0P03), with a dummy at each end and between the bits. The load resistors read dummy, XRDP,
dummy, XRDN, dummy. Dummies are rppd of the same size with both ends on VSS, which LVS drops.

Checks
------

These ran on the layout as it is now, after the move of HOLD and with the 10.1 um load resistors.
A whole run, ``signoff run signoff/resamp.toml``, ended in SIGNOFF PASS with residue_gain met at
all three corners (see the gain at slow under Problems met). Mismatch was not simulated.

=============  ==============================================================================
Check          Result
=============  ==============================================================================
drc            no violation (``signoff run signoff/resamp.toml --only drc,lvs -j 1``, 21 s)
lvs            156 devices and 17 ports match (same run)
pex            1800 fF of wiring (resamp.wiring_fF), capacitance only (``--only pex``)
faults         quad_drain_swap caught by lvs (``--only faults``)
=============  ==============================================================================

DRC is the kit's KLayout deck with its extra rules. Density rules are not run, since the cell is no
finished tile, and signoff runs no antenna rules. The planted fault
(tests/faults/quad_drain_swap.patch) puts the drain of the upper right XMIP quarter on DN, and LVS
then finds 58 PMOS in the layout against 57 in the schematic. The same patch applied with ``patch
-p1`` to a copy of the project (build/h_layout/faultcopy), rebuilt there with ``make
build/gds/resamp.gds``, fails ``signoff run signoff/resamp.toml --only lvs`` in that copy too
(build/h_layout/fault_lvs_v1.log).

The wiring capacitance of the sensitive nets below is the sum of every extracted capacitor that
touches the net, in build/signoff/resamp/netlists/resamp.spice of the pex run.

==========  ========  ==========  ========
Net         fF        Net         fF
==========  ========  ==========  ========
GP          20.5      GN          22.3
BOTP        30.9      BOTN        28.2
OUTP        35.6      OUTN        37.8
SP          98.5      SN          92.9
DP          64.6      DN          64.1
VSHP        15.8      VSHN        19.4
BZP         9.2       BZN         9.2
BGP         16.1      BGN         16.5
VGCM        105.3
==========  ========  ==========  ========

Of the 20.5 fF on GP, 1.3 fF is to BOTP and so adds to the coupling capacitor. The schematic's
estimated wire and bottom-plate capacitors (CBPP, CBPN, CGWP, CGWN, CBBP, CBBN) are out of
``cells/resamp.spice``, since the extraction gives these loads.

Residue gain on the extracted core
----------------------------------

resamp_trim runs on the extracted netlist as it stands. In an extracted netlist the devices are
numbered (X0, X1, ...) and every finger is a device of its own, so tafcyc.resamp_trim finds the
coupling capacitor by its plates (GP, BOTP) and the three headroom devices by their drain, gate and
source, and probes one finger of each. The extracted figures come from ``signoff sim
signoff/resamp.toml resamp_trim --corner CORNER --out build/h_layout/v2_CORNER -j 1``, and the
schematic ones from the same command with ``--schematic`` and ``--out build/h_layout/s2_CORNER``.
These runs came before the move of HOLD and took the gain from one residue, so the extracted gains
below count an output offset of about 9 mV at tt as gain (see the output offset under Problems met).

==========================================  ============  ============  ============
Figure                                      tt            slow          fast
==========================================  ============  ============  ============
gain at the chosen code, extracted          8.009 (10)    7.996 (26)    7.995 (2)
gain at the chosen code, schematic          8.004 (24)    7.835 (31)    8.001 (15)
gain at code 16, extracted                  8.152         7.823         8.390
gain at codes 0 and 31, extracted           7.695, 8.414  7.399, 8.067  7.920, 8.660
untrimmed gain error, extracted (%)         +1.90         -2.22         +4.88
untrimmed gain error, schematic (%)         -1.75         -4.97         +0.27
alpha, extracted                            0.838         0.848         0.825
alpha, schematic                            0.807         0.823         0.788
bootstrapped Vgs, peak, extracted (V)       1.00          0.89          1.09
bootstrapped Vgs, peak, schematic (V)       1.04          0.94          1.13
settled at the phase edge, extracted        0.99748       0.99783       0.99739
output time constant, extracted (ns)        1.27          1.50          1.10
power, extracted (mW)                       2.76          1.98          3.74
==========================================  ============  ============  ============

The row residue_gain is met on the extracted core at all three corners, which is what
``signoff/resamp.toml`` judges. The schematic misses it at slow (7.835 at code 31), because it
keeps the transistor model's own overlap and fringe capacitance on the input pair, which the
extracted devices drop (below), and the load resistors are now set for the extracted core. The
extracted core's own margin is smallest at fast, where the best code is 2 and code 0 gives 7.920,
and at slow, where code 31 gives 8.067. The CMFB loop of the extracted core, with
``benches/resamp_cm_loop.sp`` run through build/h_layout/cml.toml (``signoff sim
build/h_layout/cml.toml resamp_cm_loop --corner CORNER --out build/h_layout/cml_CORNER -j 1``), has
84.0, 88.3 and 77.0 degrees of phase margin at tt, slow and fast, with 17.3, 17.6 and 17.1 dB of
loop gain and the output common mode 23.3, 12.0 and 31.4 mV below VCMR.

Two faults of the circuit showed up only on the extracted core, and both were fixed in
``cells/resamp.spice`` (see doc/notes/resamp.rst). Before the fixes, at tt the untrimmed gain was
8.374 (+4.7 %) and the best code 3, at fast even code 0 gave 8.142, and at slow the plate switches
never turned on (build/h_layout/final_CORNER and x2_slow).

**Gain with the extracted devices.** Extracted devices carry ``pre_layout=0``, which drops the
model's own allowance for gate overlap and fringe capacitance, since an extraction is expected to
supply it. The input pair then loads the coupling capacitor less and alpha rises from 0.807 to 0.837
at tt. The schematic with ``pre_layout=0`` on every MOS gave +9.0 % at tt (build/h_layout/p0_tt),
the extracted core +4.7 %. The load resistors then went from 10.25 um to 9.8 um, which took
the gain at code 16 to 8.152 at tt (read from one residue, see the gain at slow below). We did not centre it on 8.000, because on the extracted core
slow sits 4 % below tt and its code 31 is only 3.1 % above its code 16. With 8.000 at tt, code 31 at
slow would give about 7.92 (scaled from the runs above, not simulated). The setting keeps both ends
in reach.

**Bootstrap at slow.** At BON's rise XBJP pulls BZP, the gate of XBEP, onto the bottom plate of the
bootstrap capacitor, which floats at that moment, while XBGP still holds BZP on the top plate. With
two 1 um devices and the 9 fF of wire on BZP, BZP fell only to 0.54 V, the bottom plate rose
instead, and BGP stayed near 0.15 V, so the largest bootstrapped Vgs was -0.27 V at code 16
(build/h_layout/dbg/ext_slow). Taking the wire off BZP alone in a copy of the netlist gave 0.89 V
(build/h_layout/dbg_slow/z.sp). XBJP is now 4 um wide and XBGP 0.26 um long. Tried on a copy of the
extracted netlist at slow, code 16: 4 um alone gave 0.855 V (build/h_layout/dbg/jb4_slow), both
changes 0.893 V (build/h_layout/dbg/jb4gl_slow), and BGP now rises within 0.3 ns of BON.

resamp_trim takes 10 to 14 CPU-minutes a corner on the extracted core against about 3 on the
schematic, because the extraction gives 451 transistors, one a finger, and 1044 wiring capacitors.
signoff/resamp.toml therefore runs the bench with ``--gain-only``, which finds the code of least
gain error from codes 0, 16 and 31, a parabola through them and a walk to the best code (about
seven transients), and prints only the gain. It took 1.5 CPU-minutes at tt and gave the same 8.009
at code 10 as the full run (build/lead/rg_tt). The full figures come from the same bench in
signoff/tafcyc.toml.

Problems met
------------

**nBuLay slivers.** The kit's ntap1 draws an nBuLay square, and the rules derive nBuLay inside
every NWell wider than 3 um. Together they left 84 slivers under 1 um (NBL.a). The well ties are
now drawn by hand as Activ, contacts and Metal1 in NWell, without nBuLay.

**Wells left in pieces.** The well box of a run was first taken from the PCells only, so the hand
drawn ties kept their own small wells. The ties then reached no device (LU.a) and the pieces of one
net counted as different nets (NW.b1, NBL.d). The box now covers the ties too.

**Off-grid shapes.** Centring a row and halving odd sizes put shapes on 1 nm and 2.5 nm. Every
computed coordinate is now on a 10 nm grid.

**Small metal.** The 0.15 um device XBLP has a 0.26 um drain strip, whose Via1 pad fell under the
Metal1 area rule (M1.d) and then too close to the gate bar (M1.b). It now gets a 0.36 um wide pad
over the strip's own height. Tracks with a single riser fell under the Metal3 area rule (M3.d) and
are now at least 0.8 um long.

**Gate wiring.** In the first floorplan XMEQ sat below the coupling capacitors, so the gate nets
reached a channel under them and their columns went round the capacitors, 25 um off the axis. GP
carried 45 fF of wiring. The hold row now sits above the capacitors and the quad's gate contacts
face the axis, which brought GP to 21 fF.

**Delay chain.** With the drivers sorted by type, each PMOS sat about 40 um from its NMOS, and SMPX
and SMPD carried 23 fF and 29 fF. At slow the long-channel chain then took about 1.8 ns, which
left the bootstrap capacitor little time to charge in the bench's first window. The drivers now
sit in two rows with each PMOS above its NMOS (SMPX 4.5 fF, SMPD 12.4 fF). That alone did not
bring the slow corner back. The bootstrap's turn-on was the cause (above).

**Bench on the extracted netlist.** resamp_trim first looked for the instance XCCP with w before l,
and the deck probed XMTP, XMIP and XMCP by name, so ``signoff sim signoff/resamp.toml resamp_trim``
stopped with "XCCP not found in the netlist" (build/h_layout/trim_tt). The bench now finds these
devices by their nets, with a test on a small extracted netlist in tests/test_resamp_trim.py.

**Load dummies.** The dummies beside XRDP and XRDN were drawn at a fixed 10.25 um. They now take
the size of XRDP from the schematic, so they follow the load resistors.

**Output offset from the hold clock.** The extracted core had a differential output offset of +9.1
mV at code 16 at tt, where the schematic has -0.2 mV. With the resamp_trim deck at level 0 the held
output was +325.820 mV at a residue of +40 mV and -307.601 mV at -40 mV, a slope of 7.918
(build/h_offset/base, extracted layout before the fix). HOLD coupled 1.21 fF to GP and 0.60 fF to
GN, so its fall, just as the gates are left floating, moved GP about 1 mV further than GN. In the
channel above the hold row the HOLD track lay 0.25 um from the GP track over 2.8 um while GN was
three tracks away, and HOLD's Metal4 column ran 0.21 um left of the axis past XMEQ. With GP-HOLD set
to the GN value in a copy of the extracted netlist the offset was +0.04 mV (build/h_offset/e_hold).
The other pairs differ by more (SP/SN 5.6 fF, VSHP/VSHN 3.6 fF, BOTP/BOTN 2.7 fF), but with every
coupling of GP made equal to that of GN the offset was -0.13 mV (build/h_offset/e_gsym): the taps
drive the plates again, and the other nets hold no charge. HOLD's column now runs on the axis and
its track lies between those of GP and GN, which gives 1.20 fF and 1.19 fF. The 0.016 fF left most
likely comes from XMEQ, the one device that is not drawn twice. On the extracted layout the held
output is now +316.690 mV and -316.109 mV, a slope of 7.911 and an offset of +0.29 mV
(build/h_offset/after, on the extraction of build/h_offset/run1). The whole resamp_trim bench on the
extracted layout before and after (build/h_offset/run0 and run1) gives an offset at code 16 of 9.30
mV and 0.48 mV, gains at codes 0, 16 and 31 of 7.475, 7.919 and 8.174 before and 7.467, 7.911 and
8.167 after, and the same settled fraction (0.99759, 0.99758), time constant (1.27 ns) and charge
left on the gates (8.2 ppm). Alpha from the +40 mV run fell from 0.838 to 0.814, since it had
carried the offset too.

**Gain at slow.** The offset had also been read as gain, and had hidden a shortfall at slow. With
the gain taken as a slope, the best code at slow is 31 at 7.873, below the 7.968 of residue_gain,
and the layout before the fix gives 7.882 on the same search (build/h_offset/run0_slow), so the
shortfall does not come from the move of HOLD. In a trial on a copy of the schematic, with XRDP and
XRDN at 10.1 um instead of 9.8 um, the row was met at slow (7.994 at code 30) and at tt (7.989 at
code 13), while 10 um still missed at slow with 7.963 (build/h_offset/rd101_slow, rd101_tt and
rd10_slow). XRDP and XRDN are now 10.1 um long. ``signoff run signoff/resamp.toml`` on the
extracted layout then gives residue_gain 7.989 at code 13 at tt, 7.994 at code 30 at slow and
7.986 at code 6 at fast, with an output offset of 0.29 mV to 0.59 mV at the chosen code, and ends
in SIGNOFF PASS. At slow the code lies two steps from the end of the trim's range.

Not run
-------

Mismatch, the passive crossings outside the three corners, the noise deck and the whole converter
have not been run on the extracted core. The start-up ramp ran only inside
resamp_trim (startup_us 1.01 at tt and 1.73 at slow).
