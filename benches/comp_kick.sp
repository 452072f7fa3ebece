* comp_kick: strobe kick of the fourteen comparators on the S/H output and the ladder

.param period = 25n
.param strobe_at = 15n
.param strobe_late = 2n
.param threshold = 406.25m
.param first_step = 32m
.param strobes = 11

* supplies and reference
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFP refp_src 0 0.85
VREFN refn_src 0 0.35
RREFP refp_src vrefp 5
RREFN refn_src vrefn 5
Xladder vrefp vrefn n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16
+ n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 ladder

* comparators as in the converter
Xcomp0 vshp vshn n3 n29 clk op0 on0 vdda 0 comparator
Xcomp1 vshp vshn n5 n27 clk op1 on1 vdda 0 comparator
Xcomp2 vshp vshn n7 n25 clk op2 on2 vdda 0 comparator
Xcomp3 vshp vshn n9 n23 clk op3 on3 vdda 0 comparator
Xcomp4 vshp vshn n11 n21 clk op4 on4 vdda 0 comparator
Xcomp5 vshp vshn n13 n19 clk op5 on5 vdda 0 comparator
Xcomp6 vshp vshn n15 n17 clk op6 on6 vdda 0 comparator
Xcomp7 vshp vshn n17 n15 clk op7 on7 vdda 0 comparator
Xcomp8 vshp vshn n19 n13 clk op8 on8 vdda 0 comparator
Xcomp9 vshp vshn n21 n11 clk op9 on9 vdda 0 comparator
Xcomp10 vshp vshn n23 n9 clk op10 on10 vdda 0 comparator
Xcomp11 vshp vshn n25 n7 clk op11 on11 vdda 0 comparator
Xcomp12 vshp vshn n27 n5 clk op12 on12 vdda 0 comparator
Xcomp13 vshp vshn n29 n3 clk op13 on13 vdda 0 comparator

* tapsel decoder gates on every output, and comparator 7's NOR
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
Xlp0 op0 vddd 0 three_gates
Xln0 on0 vddd 0 three_gates
Xlp1 op1 vddd 0 three_gates
Xln1 on1 vddd 0 three_gates
Xlp2 op2 vddd 0 three_gates
Xln2 on2 vddd 0 three_gates
Xlp3 op3 vddd 0 three_gates
Xln3 on3 vddd 0 three_gates
Xlp4 op4 vddd 0 three_gates
Xln4 on4 vddd 0 three_gates
Xlp5 op5 vddd 0 three_gates
Xln5 on5 vddd 0 three_gates
Xlp6 op6 vddd 0 three_gates
Xln6 on6 vddd 0 three_gates
Xlp7 op7 vddd 0 three_gates
Xln7 on7 vddd 0 three_gates
Xlp8 op8 vddd 0 three_gates
Xln8 on8 vddd 0 three_gates
Xlp9 op9 vddd 0 three_gates
Xln9 on9 vddd 0 three_gates
Xlp10 op10 vddd 0 three_gates
Xln10 on10 vddd 0 three_gates
Xlp11 op11 vddd 0 three_gates
Xln11 on11 vddd 0 three_gates
Xlp12 op12 vddd 0 three_gates
Xln12 on12 vddd 0 three_gates
Xlp13 op13 vddd 0 three_gates
Xln13 on13 vddd 0 three_gates
Xnorp op7 vddd 0 gate_load wn=0.3u wp=0.5u
Xnorn on7 vddd 0 gate_load wn=0.3u wp=0.5u

* strobe as clkgen makes it, high from 15 ns to 2 ns after the next phase edge
VCLK sclk 0 PULSE(0 {vddd} {strobe_at} 100p 100p {period - strobe_at + strobe_late - 100p} {period})
RCLK sclk clk 200

* level sequence
* The first strobe sees +406.25 mV, the second 0 V, the third -406.25 mV, and the
* rest bisect comparator 13's trip point around +406.25 mV, moving the level only
* after the outputs have settled and before the strobe falls. Starting at the
* threshold puts comparator 13 there for the noise analysis's operating point.
* In B-source lines a parameter sum must sit in parentheses.
VWIN win 0 PULSE(0 1 {strobe_at + 5n} 100p 100p 3.8n {period})
CEST est 0 1p
REST est 0 1T
BEST 0 est I = {-1p/3.9n} * v(win) * (time > ({strobe_at + 3*period - 1n})) * (time < ({strobe_at + strobes*period}))
+ * {first_step} / pow(2, floor((time - ({strobe_at + 3*period}))/({period})))
+ * (v(op13) - v(on13)) / {vdd}
VLEV lev 0 PWL(0 {threshold} {period - 0.1n} {threshold} {period} 0 {2*period - 0.1n} 0 {2*period} {-threshold}
+ {3*period - 0.1n} {-threshold} {3*period} {threshold})

* S/H output, 150 ohm and 1.5 pF a side at 0.6 V common mode
* VNZ is the input of the noise analysis, on the side whose device conducts at
* comparator 13's threshold. The source resistors are left silent.
BSP sp 0 V = 0.6 + (v(lev) + v(est))/2
BSN snb 0 V = 0.6 - (v(lev) + v(est))/2
VNZ snb sn DC 0 AC 1
RSP sp vshp 150 noisy=0
RSN sn vshn 150 noisy=0
CSP vshp 0 1.5p
CSN vshn 0 1.5p

.save v(vdda) v(vshp) v(vshn) v(est) v(op13) v(on13) i(vdda) v(xcomp13.pa) v(xcomp13.qa)
+ v(n3) v(n5) v(n7) v(n9) v(n11) v(n13) v(n15) v(n17) v(n19) v(n21) v(n23) v(n25) v(n27) v(n29)
.tran 10p {strobe_at + strobes*period + 3n} 0 25p

.control
* The control block cannot read .param, so the strobe times and count are repeated here.
run
let cm = (v(vshp) + v(vshn))/2
let dm = v(vshp) - v(vshn)

* worst excursion after each strobe, VSH from 0 to 2 ns, taps from 0 to 4 ns
let kick = 0
let dkick = 0
let lkick = 0
let k = 0
while k < 11
  let t0 = 15n + k*25n
  let tb = t0 - 0.2n
  let te = t0 + 2n
  let tl = t0 + 4n
  meas tran cmbase FIND cm AT=$&tb
  meas tran cmhi MAX cm FROM=$&t0 TO=$&te
  meas tran cmlo MIN cm FROM=$&t0 TO=$&te
  let devhi = abs(cmhi - cmbase)
  let devlo = abs(cmlo - cmbase)
  if devhi > kick
    let kick = devhi
  end
  if devlo > kick
    let kick = devlo
  end
  meas tran dmbase FIND dm AT=$&tb
  meas tran dmhi MAX dm FROM=$&t0 TO=$&te
  meas tran dmlo MIN dm FROM=$&t0 TO=$&te
  let ddh = abs(dmhi - dmbase)
  let ddl = abs(dmlo - dmbase)
  if ddh > dkick
    let dkick = ddh
  end
  if ddl > dkick
    let dkick = ddl
  end
  foreach tap n3 n5 n7 n9 n11 n13 n15 n17 n19 n21 n23 n25 n27 n29
    meas tran tapbase FIND v($tap) AT=$&tb
    meas tran taphi MAX v($tap) FROM=$&t0 TO=$&tl
    meas tran taplo MIN v($tap) FROM=$&t0 TO=$&tl
    let devhi = abs(taphi - tapbase)
    let devlo = abs(taplo - tapbase)
    if devhi > lkick
      let lkick = devhi
    end
    if devlo > lkick
      let lkick = devlo
    end
  end
  let k = k + 1
end

* figures
let tend = 15n + 11*25n - 5n
meas tran estend FIND v(est) AT=$&tend
let kick_cm_mv = kick*1e3
let kick_dm_mv = dkick*1e3
let ladder_kick_mv = lkick*1e3
let comp13_trip_mv = (406.25m + estend)*1e3
let comp13_error_mv = estend*1e3
print kick_cm_mv kick_dm_mv ladder_kick_mv comp13_trip_mv comp13_error_mv
meas tran supply AVG i(vdda) FROM=25n TO=$&tend
let power_each_uw = -supply*v(vdda)[0]*1e6/14
print power_each_uw

* preamplifier noise at comparator 13's threshold, with the comparators in reset
* The noise is sampled when the latch fires, so the output noise is taken over the
* whole band and referred to the input by the low-frequency gain. KLU breaks .noise.
ac dec 20 1k 100g
let pgain = abs(v(xcomp13.pa) - v(xcomp13.qa))
meas ac gain13 FIND pgain AT=1e3
set gain13 = "$&gain13"
option sparse
noise v(xcomp13.pa, xcomp13.qa) vnz dec 20 1k 100g
setplot noise2
let noise_uv = onoise_total / $gain13 * 1e6
print noise_uv
.endc
.end
