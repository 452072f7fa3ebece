* comp_memory: trip point of the next decision after a decision far from it

* Three phases: the earlier two set the history, the third bisects the trip point.
* Comparator 7, or 13 with comp_index = 13.
.param comp_index = 7
.param threshold = {(2*comp_index - 13)*31.25m}
.param period = 25n
.param strobe_at = 14.3n
.param strobe_late = 2n
.param near = 29m
.param far = 0.8
.param span = 16m
.param resolution = 2u

* supplies and reference
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFP vrefp 0 0.85
VREFN vrefn 0 0.35
Xladder vrefp vrefn n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16
+ n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 ladder

* device under test
.if (comp_index == 13)
Xdut inp inn n29 n3 clk outp outn vdda 0 comparator
.else
Xdut inp inn n17 n15 clk outp outn vdda 0 comparator
.endif

* tapsel load, three decoder gates on each output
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

* history
* VA and VB are the inputs of the first two phases, VT the tested one. VEA and VEB
* strobe the first two phases (1) or leave them as track phases (0). The control
* block sets all five for each case.
VA va 0 0
VB vb 0 0
VT vt 0 {threshold}
VEA ea 0 0
VEB eb 0 1
VW0 w0 0 PWL(0 1 {period} 1 {period + 10p} 0)
VW2 w2 0 PWL(0 0 {2*period} 0 {2*period + 10p} 1)
BIN s 0 V = v(w0)*v(va) + (1 - v(w0) - v(w2))*v(vb) + v(w2)*v(vt)

* S/H output
* 1 kOhm and 1.5 pF a pin settle each phase-edge step with 1.5 ns, the S/H at slow.
BINP sp 0 V = 0.6 + v(s)/2
BINN sn 0 V = 0.6 - v(s)/2
RSP sp inp 1k
RSN sn inn 1k
CSP inp 0 1.5p
CSN inn 0 1.5p

* strobe as clkgen makes it, through 200 ohm
VS0 s0 0 PULSE(0 1 {strobe_at} 100p 100p {period - strobe_at + strobe_late - 100p} {3*period})
VS1 s1 0 PULSE(0 1 {period + strobe_at} 100p 100p {period - strobe_at + strobe_late - 100p} {3*period})
VS2 s2 0 PULSE(0 1 {2*period + strobe_at} 100p 100p {period - strobe_at + strobe_late - 100p} {3*period})
BCLK sclk 0 V = {vddd} * (v(ea)*v(s0) + v(eb)*v(s1) + v(s2))
RCLK sclk clk 200

* handles for the control block
.csparam thr = {threshold}
.csparam nearv = {near}
.csparam farv = {far}
.csparam span = {span}
.csparam res = {resolution}
.csparam tstrobe = {2*period + strobe_at}

.control
save v(inp) v(inn) v(outp) v(outn)
option reltol=1e-5 vntol=1e-7
let tdecide = tstrobe + 4n
let tbefore = tstrobe - 50p

* cases: steady, near below, near above, far below, far above
let shifts = vector(5)
let edges = 0
let k = 0
while k < 5
  if k = 0
    let a = 0
    let b = 0
    let ena = 1
    let enb = 1
  end
  if k = 1
    let a = thr
    let b = thr - nearv
    let ena = 0
    let enb = 1
  end
  if k = 2
    let a = thr
    let b = thr + nearv
    let ena = 0
    let enb = 1
  end
  if k = 3
    let a = thr - farv
    let b = thr
    let ena = 1
    let enb = 0
  end
  if k = 4
    let a = thr + farv
    let b = thr
    let ena = 1
    let enb = 0
  end
  alter vea dc = $&ena
  alter veb dc = $&enb
  let lo = thr - span
  let hi = thr + span
  let held = 0
  while hi - lo > res
    let mid = (lo + hi)/2
    if k = 0
      let a = mid
      let b = mid
    end
    alter va dc = $&a
    alter vb dc = $&b
    alter vt dc = $&mid
    tran 10p 70n 0 20p
    meas tran outhi FIND v(outp) AT=$&tdecide
    meas tran outlo FIND v(outn) AT=$&tdecide
    meas tran vshp FIND v(inp) AT=$&tbefore
    meas tran vshn FIND v(inn) AT=$&tbefore
    if outhi > outlo
      let hi = mid
    else
      let lo = mid
    end
    let held = vshp - vshn - mid
    destroy all
  end
  let shifts[k] = ((lo + hi)/2 + held - thr)*1e6

* a trip point outside the span is not a measurement
  if abs((lo + hi)/2 - thr) > span - 2*res
    let edges = edges + 1
  end
  let k = k + 1
end

let trip_steady_uv = shifts[0]
let trip_near_below_uv = shifts[1]
let trip_near_above_uv = shifts[2]
let trip_far_below_uv = shifts[3]
let trip_far_above_uv = shifts[4]
let memory_near_uv = (shifts[1] - shifts[2])/2
let memory_far_uv = (shifts[3] - shifts[4])/2
let worst = abs(shifts[1] - shifts[0])
let m = 2
while m < 5
  if abs(shifts[m] - shifts[0]) > worst
    let worst = abs(shifts[m] - shifts[0])
  end
  let m = m + 1
end
let memory_worst_uv = worst
echo "outside_span = $&edges"
echo "trip_steady_uv = $&trip_steady_uv"
echo "trip_near_below_uv = $&trip_near_below_uv"
echo "trip_near_above_uv = $&trip_near_above_uv"
echo "trip_far_below_uv = $&trip_far_below_uv"
echo "trip_far_above_uv = $&trip_far_above_uv"
echo "memory_near_uv = $&memory_near_uv"
echo "memory_far_uv = $&memory_far_uv"
echo "memory_worst_uv = $&memory_worst_uv"
.endc
.end
