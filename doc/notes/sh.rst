Sample-and-hold
===============

Design
------

The S/H is a flip-around stage. Two pairs of 0.5 pF cap_cmim capacitors (sh_caps)
take turns around one fully differential two-stage Miller op-amp (sh_opamp). The
op-amp side plates sample and reset at VCMI = 0.3 V, so the PMOS input pair sits at
0.3 V in an input hold and at 0.4 V in a residue hold. The output common mode is VCM.
In P0 the op-amp closes around pair B, which was reset in P3, so it never runs in
unity feedback.

The op-amp runs a 160 uA tail, cascoded PMOS input devices (gates on VSS), NMOS loads
that are almost entirely set by the CMFB (5 uA fixed, 75 uA controlled a side), and a
350 uA class-A output stage a side. It is compensated with 0.92 pF and about 1 kOhm a
side. The tail is a 2 um device with its own low-density diode, so it stays saturated
with 0.4 V at the gates and a 1.08 V supply and changes its current little between the
two hold common modes. The CMFB senses the outputs through 25 kOhm and 150 fF a side
and drives a wide NMOS error amplifier against VCM, whose mirror sets the controlled
loads.

Loads in the testbenches are resamp's 0.55 pF coupling capacitors behind their
switches and the fourteen comparator inputs. A comparator input is now about 45 fF a
side, and we add 50 fF of wire, so each side carries 680 fF on top of the coupling
capacitor.

Results
-------

Schematic, estimated wire loads, one run per corner through ``signoff sim``.

================================  ======  ======  ======  ============
Figure                            tt      slow    fast    Limit
================================  ======  ======  ======  ============
settle_error_mv (sh_step)         0.210   0.143   0.092   <= 1
cm_error_mv (sh_step)             2.65    5.61    5.38    <= 5
tail Vsd - Vdsat, P0 (mV)         305     138     480
tail Vsd - Vdsat, hold (mV)       226     55      407
op-amp power (mW)                 1.48    1.26    1.70    <= 1.5 at tt
phase_margin_deg (sh_loop)        71.4    63.2    62.0    >= 60
unity_gain_mhz (sh_loop)          128     128     125
dc_gain_db (sh_loop)              54.3    57.1    48.4    >= 66 budget
hold noise (uV rms)               280     333     287     <= 140 budget
phase_margin_deg (sh_cm_loop)     52.2    56.2    48.7    >= 45
unity_gain_mhz (sh_cm_loop)       143     169     117
================================  ======  ======  ======  ============

``cm_error_mv`` is the worst distance of (VSHP + VSHN)/2 from VCM between 12 ns after
the phase edge and 15.5 ns, the latest strobe, in the input hold (from the park) and in
the residue hold after the 1 V step. The window values are:

=====================  ===============  ===============  ===============
Hold                   tt (mV)          slow (mV)        fast (mV)
=====================  ===============  ===============  ===============
input hold             -2.65 to -2.59   -1.30 to -1.22   -5.38 to -5.14
residue hold           1.19 to 2.09     4.50 to 5.61     -3.13 to -0.71
=====================  ===============  ===============  ===============

Loop-gain method
----------------

The differential loop is broken at the op-amp gates. A 1 GH inductor keeps the DC path
from the plates to the gates and a 1 F capacitor drives the gates, so the loop gain is
minus the plate voltage over the gate voltage. The plate side keeps its gate load
through a replica op-amp that is AC-coupled to the plates. The plates float in hold, so
1 GOhm resistors to a source at the hold common mode set their DC, and a DC-only
differential feedback in those sources balances the outputs. Both hold common modes
(0.3 V and 0.4 V) are swept and the worse margin is printed.

The CM loop cannot be opened inside the cell, so sh_cm_loop measures it from outside
with Blackman's impedance relation, in the same hold configuration. A common-mode test
current goes into both outputs, and the output impedance is taken twice, once as it
is (Zclosed) and once with the first-stage outputs x1 and x2 held by 1 F capacitors
(Zheld). Every common-mode loop passes through x1 and x2: the CMFB, and the positive
path from the outputs through the hold capacitors to the input pair and its tail. With
x held there is no loop left, and with the outputs shorted no loop carries a signal,
so T = Zheld/Zclosed - 1 is the whole common-mode loop gain and its Bode margin is
exact. The two holds (0.3 V and 0.4 V at the plates) are both run and the worse
margin is printed.

Breaking at the error amplifier instead does not work here. The positive path has a
gain of about 14 with the CMFB frozen, so the circuit left over is unstable and a Bode
margin of the CMFB alone means nothing.

Both benches print no figure when the loop gain never crosses 0 dB or when the phase
does not lag at the crossing. sh_cm_loop also prints none when the low-frequency loop
gain is not negative feedback or when the loop gain peaks above its low-frequency
value.

Open issues
-----------

The common mode at the strobe misses the 5 mV window by about 0.6 mV at slow (residue
hold) and 0.4 mV at fast (input hold). Two parts remain. The static value moves with
the corner by about 3 mV, because the controlled loads (XM3B, 1 um) and their diode
(XMND) sit at different drain voltages. Longer devices cut the spread to about 2 mV
but put the vcmfb pole into the loop and leave 31 degrees at fast. The residue hold
also sits 4 to 6 mV above the input hold, because the tail current still drops a
little at the higher input common mode and the CMFB transconductance (about 0.5 mS a
side) turns that into an output error. A switched-capacitor CMFB would remove both,
but it needs phase signals that sh_opamp has no ports for.

DC gain is 48 to 57 dB against the 66 dB budget. The NMOS devices in this kit reach a
gm/gds of only about 35 at the Vds that x allows (0.36 V to 0.41 V), in the loads and
in the output stage alike. Cascoded loads do not fit under x. The 25 kOhm CM sense and
the 1 um controlled loads cost about 3 dB more.

Hold noise is about 2 to 2.4 times the budget. Halving it would take about four times
the compensation and load capacitance at the same speed, which does not fit in 1.5 mW.

The tail keeps 55 mV above Vdsat in the residue hold at the slow corner.

Design notes
------------

Slew-limited step at slow. The first draft slewed for 9 ns of the 14 ns window
(50 uA net into 0.7 pF a side) and overshot after slewing, leaving 1.29 mV at slow.
Raising the tail to 160 uA with its own low-density diode, raising the output stage to
350 uA and the compensation to 0.85 pF brought the slow error to 0.72 mV with 68 degrees
of margin.

Phase margin at fast. With a 0.6 kOhm zero resistor the fast corner had 57 degrees.
A 0.8 kOhm resistor gives 61 degrees but raises the slow settling error from 0.46 mV to
0.72 mV. The row limit (60 degrees) won over the 0.7 mV settling aim.

Loop bench did not converge at slow. With only pair A switched, pair B floated and its
plates had no DC path at the cold corner. The bench now holds pair B in its P1 sampling
state, which is the real hold configuration.

Loop bench operating point. With the hold capacitors as the only feedback, the op-amp
is open at DC and the operating point needed gmin and source stepping. A DC-only
differential loop in the plate bias sources fixes it.

CMFB out of balance. After the tail was raised, the fixed loads took too little current
and the error amplifier settled 40 mV to 100 mV off VCM with almost no loop gain. The
fixed loads now take about a third of the current and XM3B is 2.6 times XMND.

Broken CM loop in the first draft bench. ``.if`` and ``.else`` inside the cell are moved
to the top of the netlist by signoff, so both branches were instantiated. The break is
now switched with ``m`` on kit devices. Devices with ``m=0`` leave singular internal
nodes in PSP, so switched-off devices keep ``m=1e-6``.

Common mode in the hold windows. With the new 45 fF comparator load the residue hold
sat 27 to 45 mV above VCM and rang at about 40 MHz. The CM loop had 41 degrees, and the
error amplifier was a current mirror of low transconductance, so every imbalance of
load current showed up as a large output error (1 um of XM3B moved it by 50 mV). Most
of the load current now goes through the CMFB devices, the error pair is wider, the
controlled devices and their diode are shorter (vcmfb pole near 600 MHz), the sense
capacitors are larger and the sense resistors smaller. A diode XMPC0 on XMCA's drain
removed a 7 mV systematic offset. The tail moved to 2 um, which halved the jump
between the input and the residue hold.

Differential margin with the heavier load. With 680 fF instead of 260 fF a side the
differential margin at fast fell to 55 degrees. A larger zero resistor alone lowered
the slow margin, so Cc went from 0.85 pF to 0.92 pF together with about 1 kOhm. The
settling error stays below 0.25 mV at every corner.

Test hook removed. The ``cmbreak`` parameter and its replica devices were taken out of
sh_opamp. The CM loop is now measured from outside with Blackman's relation.
