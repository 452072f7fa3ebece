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
that are partly fixed and partly set by the CMFB, and a 350 uA class-A output stage a
side. It is compensated with 0.85 pF and about 0.8 kOhm a side. The tail has its own
PMOS diode at half the current density of the output mirror, because the tail must
stay saturated with 0.4 V at the gates and a 1.08 V supply. The CMFB senses the outputs
through 200 kOhm and 30 fF a side and drives an NMOS error amplifier against VCM.

Loads in the testbenches are resamp's 0.55 pF coupling capacitors behind their
switches and the fourteen comparator inputs. A comparator input measures 15 fF during
reset (AC run on the comparator cell), and we add 50 fF of wire, so each side carries
260 fF on top of the coupling capacitor.

Results
-------

Schematic, estimated wire loads, one run per corner through ``signoff sim``.

============================  ======  ======  ======  ============
Figure                        tt      slow    fast    Limit
============================  ======  ======  ======  ============
settle_error_mv (sh_step)     0.020   0.721   0.055   <= 1
tail Vsd - Vdsat, P0 (mV)     296     133     468
tail Vsd - Vdsat, hold (mV)   189     15      364
op-amp power (mW)             1.40    1.18    \-      <= 1.5 at tt
phase_margin_deg (sh_loop)    71.0    67.8    61.1    >= 60
unity_gain_mhz (sh_loop)      128     122     132
dc_gain_db (sh_loop)          56.5    58.7    52.1    >= 66 budget
hold noise (uV rms)           323     369     330     <= 140 budget
sh_cm_loop phase margin       none    none    none    >= 45
CMFB alone, phase margin      37.7    45.3    29.1
============================  ======  ======  ======  ============

The hold noise is an estimate from ``.noise`` in the hold configuration, integrated
from 100 kHz to 10 GHz at the S/H output, because the devices are silent in transient.
It is split about evenly between the input pair and the output stage (output PMOS,
output NMOS and the zero resistor).

Loop-gain method
----------------

The differential loop is broken at the op-amp gates. A 1 GH inductor keeps the DC path
from the plates to the gates and a 1 F capacitor drives the gates, so the loop gain is
minus the plate voltage over the gate voltage. The plate side keeps its gate load
through a replica op-amp that is AC-coupled to the plates. The plates float in hold, so
1 GOhm resistors to a source at the hold common mode set their DC, and a DC-only
differential feedback in those sources balances the outputs. Both hold common modes
(0.3 V and 0.4 V) are swept and the worse margin is printed.

The CM loop is broken at the error amplifier's gate. sh_opamp takes a parameter
``cmbreak`` (default 0). With ``cmbreak=1`` the gate moves from the sense node ``cms``
to ``cmg``, and a replica input stage keeps the gate load on ``cms``. The testbench
reaches both nodes by their hierarchical names and drives ``cmg`` through the same
inductor and capacitor. The switching is done with ``m`` on kit devices, because
signoff moves ``.if`` lines out of the subcircuit. A third run holds the plates, which
cuts the path through the hold capacitors, and prints the CMFB's own margin.

Both benches print no figure when the loop gain never crosses 0 dB, when the phase
does not lag at the crossing, or (CM) when the low-frequency loop gain is negative.

Open issues
-----------

The CM loop row is not met. In hold the output common mode returns to the input pair
through the hold capacitors (about 0.87 of it), moves the tail node, and changes the
tail current through the tail's output conductance. More tail current lowers x and
raises the outputs, so this path is positive feedback with a gain of about 14 at the
typical corner, against about 51 dB of CMFB loop gain. The loop broken at the error
amplifier is then unstable on its own and its Bode margin is meaningless. The closed
loop is stable in every transient we ran, but the CMFB alone has only 29 to 45 degrees.
A fix needs a tail with a much higher output impedance (there is no headroom for a
cascode at 1.08 V) or a first stage with a low common-mode gain. A local CMFB on the
loads through 400 kOhm was tried: it made the low-frequency loop gain positive, but the
resistors and the load gates put a pole near 600 kHz, and the loop gain then peaks with
a phase lead near 1 MHz.

DC gain is 52 to 59 dB against the 66 dB budget. The NMOS devices in this kit reach a
gm/gds of only about 35 at the Vds that x allows (0.36 V to 0.41 V), in the loads and
in the output stage alike. Cascoded loads do not fit under x.

Hold noise is about 2.3 times the budget. Halving it would take about four times the
compensation and load capacitance at the same speed, which does not fit in 1.5 mW.

The tail keeps only 15 mV above Vdsat in the residue hold at the slow corner.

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
