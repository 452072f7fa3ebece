* comp_offset: comparator trip point against its ladder threshold

* Comparator 13. signoff puts --at values ahead of this .param, so they can't choose another one.
.param comp_index = 13
.param threshold = {(2*comp_index - 13)*31.25m}
.param strobes = 13
.param first_step = 32m
.param period = 25n
.param strobe_at = 15n
.param strobe_late = 2n
.param overdrive = 2m

* Recovery (outside CI): with history = 1 every bisection strobe follows a phase
* whose input is previous, as after a full-scale step at the phase edge.
.param history = 0
.param previous = -0.5
.param pair = {2*period}
.param first_test = {period + strobe_at}

* supplies and reference
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFP vrefp 0 0.85
VREFN vrefn 0 0.35
Xladder vrefp vrefn n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16
+ n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 ladder

* device under test, with the other comparators' input load on its ladder taps left out
.if (comp_index == 7)
Xdut inp inn n17 n15 clk outp outn vdda 0 comparator
.else
Xdut inp inn n29 n3 clk outp outn vdda 0 comparator
.endif

* tapsel load, three decoder gates on each output and comparator 7's NOR
.subckt gate_load in vdd vss wn=1u wp=0.5u
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34p/1u} as={wn*0.34p/1u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34p/1u} as={wp*0.34p/1u} pd={2*wp+0.68u} ps={2*wp+0.68u}
Cout out vss 1f
.ends gate_load
.subckt three_gates in vdd vss
Xg1 in vdd vss gate_load
Xg2 in vdd vss gate_load
Xg3 in vdd vss gate_load
Cwire in vss 3f
.ends three_gates
Xloadp outp vddd 0 three_gates
Xloadn outn vddd 0 three_gates
.if (comp_index == 7)
Xnorp outp vddd 0 gate_load wn=0.3u wp=0.5u
Xnorn outn vddd 0 gate_load wn=0.3u wp=0.5u
.endif

* strobe as clkgen makes it, high from 15 ns to 2 ns after the next phase edge
VCLK sclk 0 PULSE(0 {vddd} {strobe_at} 100p 100p {period - strobe_at + strobe_late - 100p} {period})
RCLK sclk clk 200

* bisection
* Each decision moves the estimate by a halving step. The window lies after the
* outputs have settled and ends before the strobe falls, so a reset never counts.
* In B-source lines a parameter sum must sit in parentheses.
CEST est 0 1p
REST est 0 1T
.if (history == 1)
VPH ph 0 PULSE(0 1 {period} 200p 200p {period - 200p} {pair})
VWIN win 0 PULSE(0 1 {first_test + 5n} 100p 100p 3.8n {pair})
BEST 0 est I = {-1p/3.9n} * v(win) * (time < ({strobes*pair}))
+ * {first_step} / pow(2, floor((time - ({first_test}))/({pair})))
+ * (v(outp) - v(outn)) / {vdd}
BIN s 0 V = v(ph)*({threshold} + v(est)) + (1 - v(ph))*({previous})
.else
VWIN win 0 PULSE(0 1 {strobe_at + 5n} 100p 100p 3.8n {period})
BEST 0 est I = {-1p/3.9n} * v(win) * (time < ({strobe_at + strobes*period}))
+ * {first_step} / pow(2, floor((time - ({strobe_at}))/({period})))
+ * (v(outp) - v(outn)) / {vdd}

* two extra strobes at +2 mV and -2 mV around the trip point for the decision time
VOD od 0 PWL(0 0 {strobe_at + strobes*period - 10n} 0 {strobe_at + strobes*period - 9.9n} {overdrive}
+ {strobe_at + (strobes + 1)*period - 10n} {overdrive} {strobe_at + (strobes + 1)*period - 9.9n} {-overdrive})
BIN s 0 V = {threshold} + v(est) + v(od)
.endif

* input from a 300 ohm source on each pin, 0.6 V common mode
* After a step the input settles with 2 ns, about as slowly as the S/H output.
BINP sp 0 V = 0.6 + v(s)/2
BINN sn 0 V = 0.6 - v(s)/2
.if (history == 1)
RSP sp inp 1.3k
RSN sn inn 1.3k
CSP inp 0 1.5p
CSN inn 0 1.5p
.else
RSP sp inp 300
RSN sn inn 300
.endif

.save v(clk) v(outp) v(outn) v(est) i(vdda)
.if (history == 1)
.tran 20p {strobes*pair + 5n} 0 20p
.meas tran trip_after_step FIND v(est) AT={strobes*pair}
.meas tran step_trip_mv PARAM='trip_after_step*1e3'
.else
.tran 20p {strobe_at + (strobes + 2)*period} 0 20p

.meas tran trip_offset FIND v(est) AT={strobe_at + strobes*period - 5n}
.meas tran rise_p TRIG v(clk) VAL={vddd/2} TD={strobe_at + strobes*period - 1n} RISE=1
+ TARG v(outp) VAL={vdd/2} TD={strobe_at + strobes*period - 1n} RISE=1
.meas tran rise_n TRIG v(clk) VAL={vddd/2} TD={strobe_at + (strobes + 1)*period - 1n} RISE=1
+ TARG v(outn) VAL={vdd/2} TD={strobe_at + (strobes + 1)*period - 1n} RISE=1
.meas tran supply AVG i(vdda) FROM={period} TO={strobe_at + strobes*period - 5n}

.meas tran offset_mv PARAM='trip_offset*1e3'
.meas tran decision_ns PARAM='max(rise_p, rise_n)*1e9'
.meas tran power_uw PARAM='-supply*vdd*1e6'
.endif
.end
