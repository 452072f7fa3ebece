* tapsel_timing: decision path from CLK to the coupling-capacitor plates, one decision a phase

.param tclk = 25n
.param residue = 25m
.param level_step = 62.5m
.param vsh_at = 1n
.param vsh_ramp = 1n
.param force_at = 6n

* supplies and reference
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFP refp_src 0 0.85
VREFN refn_src 0 0.35
RREFP refp_src vrefp 5
RREFN refn_src vrefn 5
Xladder vrefp vrefn n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16
+ n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 ladder

* clock and sequencer stand-in
* P1 and P2 alternate from the second phase on, so every phase has a strobe and an
* amplify window. Phase j starts at j*tclk.
VCLK clks 0 PULSE(0 {vddd} 0 50p 50p {tclk/2 - 50p} {tclk})
RCLK clks clk 50
VRST rstn 0 PWL(0 0 10n 0 10.1n {vddd})
VNP1 np1 0 PULSE(0 {vddd} 0.3n 50p 50p {tclk - 50p} {2*tclk})
VNP2 np2 0 PULSE(0 {vddd} {tclk + 0.3n} 50p 50p {tclk - 50p} {2*tclk})
VNP0 np0 0 0
VNP3 np3 0 0
Xclkgen clk rstn np0 np1 np2 np3 s0 s1 s2 s3 even odd stb smp vddd 0 clkgen

* S/H output
* Phase 0 sits at mid-scale. Phases 1 to 15 step through levels 0 to 14 with the
* residue alternating in sign, phase 16 is level 9 with FORCE high and phase 17
* level 9 again without it. Each value follows the phase edge after vsh_at.
.param d1 = {-7*level_step + residue}
.param d2 = {-6*level_step - residue}
.param d3 = {-5*level_step + residue}
.param d4 = {-4*level_step - residue}
.param d5 = {-3*level_step + residue}
.param d6 = {-2*level_step - residue}
.param d7 = {-1*level_step + residue}
.param d8 = {-residue}
.param d9 = {1*level_step + residue}
.param d10 = {2*level_step - residue}
.param d11 = {3*level_step + residue}
.param d12 = {4*level_step - residue}
.param d13 = {5*level_step + residue}
.param d14 = {6*level_step - residue}
.param d15 = {7*level_step + residue}
.param d16 = {2*level_step + residue}
.param d17 = {2*level_step + residue}
VDIF dif 0 PWL(0 0
+ {1*tclk + vsh_at} 0 {1*tclk + vsh_at + vsh_ramp} {d1}
+ {2*tclk + vsh_at} {d1} {2*tclk + vsh_at + vsh_ramp} {d2}
+ {3*tclk + vsh_at} {d2} {3*tclk + vsh_at + vsh_ramp} {d3}
+ {4*tclk + vsh_at} {d3} {4*tclk + vsh_at + vsh_ramp} {d4}
+ {5*tclk + vsh_at} {d4} {5*tclk + vsh_at + vsh_ramp} {d5}
+ {6*tclk + vsh_at} {d5} {6*tclk + vsh_at + vsh_ramp} {d6}
+ {7*tclk + vsh_at} {d6} {7*tclk + vsh_at + vsh_ramp} {d7}
+ {8*tclk + vsh_at} {d7} {8*tclk + vsh_at + vsh_ramp} {d8}
+ {9*tclk + vsh_at} {d8} {9*tclk + vsh_at + vsh_ramp} {d9}
+ {10*tclk + vsh_at} {d9} {10*tclk + vsh_at + vsh_ramp} {d10}
+ {11*tclk + vsh_at} {d10} {11*tclk + vsh_at + vsh_ramp} {d11}
+ {12*tclk + vsh_at} {d11} {12*tclk + vsh_at + vsh_ramp} {d12}
+ {13*tclk + vsh_at} {d12} {13*tclk + vsh_at + vsh_ramp} {d13}
+ {14*tclk + vsh_at} {d13} {14*tclk + vsh_at + vsh_ramp} {d14}
+ {15*tclk + vsh_at} {d14} {15*tclk + vsh_at + vsh_ramp} {d15}
+ {16*tclk + vsh_at} {d15} {16*tclk + vsh_at + vsh_ramp} {d16}
+ {17*tclk + vsh_at} {d16} {17*tclk + vsh_at + vsh_ramp} {d17}
+ {18*tclk + vsh_at} {d17} {18*tclk + vsh_at + vsh_ramp} 0)
ESHP sshp 0 VOL = {0.6 + v(dif)/2}
ESHN sshn 0 VOL = {0.6 - v(dif)/2}
RSHP sshp vshp 300
RSHN sshn vshn 300
CSHP vshp 0 1p
CSHN vshn 0 1p

* FORCE for phase 16 only, moved while the comparators are reset
VFORCE sforce 0 PWL(0 0 {16*tclk + force_at} 0 {16*tclk + force_at + 100p} {vddd}
+ {17*tclk + force_at} {vddd} {17*tclk + force_at + 100p} 0)
RFORCE sforce force 200

* comparators, threshold (2i - 13) 31.25 mV
Xcomp0 vshp vshn n3 n29 stb op0 on0 vdda 0 comparator
Xcomp1 vshp vshn n5 n27 stb op1 on1 vdda 0 comparator
Xcomp2 vshp vshn n7 n25 stb op2 on2 vdda 0 comparator
Xcomp3 vshp vshn n9 n23 stb op3 on3 vdda 0 comparator
Xcomp4 vshp vshn n11 n21 stb op4 on4 vdda 0 comparator
Xcomp5 vshp vshn n13 n19 stb op5 on5 vdda 0 comparator
Xcomp6 vshp vshn n15 n17 stb op6 on6 vdda 0 comparator
Xcomp7 vshp vshn n17 n15 stb op7 on7 vdda 0 comparator
Xcomp8 vshp vshn n19 n13 stb op8 on8 vdda 0 comparator
Xcomp9 vshp vshn n21 n11 stb op9 on9 vdda 0 comparator
Xcomp10 vshp vshn n23 n9 stb op10 on10 vdda 0 comparator
Xcomp11 vshp vshn n25 n7 stb op11 on11 vdda 0 comparator
Xcomp12 vshp vshn n27 n5 stb op12 on12 vdda 0 comparator
Xcomp13 vshp vshn n29 n3 stb op13 on13 vdda 0 comparator

* tap selector
Xtap op0 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13
+ force n2 n4 n6 n8 n10 n12 n14 n16 n18 n20 n22 n24 n26 n28 n30 botp botn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 vddd 0 tapsel

* residue amplifier, its bias and its load
* The plates see resamp's own coupling capacitors, gates and plate switches. The
* outputs drive 0.5 pF a side, the S/H pair that samples them.
Xbias ibo ibr vcmi vdda 0 bias
XRIBO ibo 0 0 rppd w=0.5u l=20u b=0
Xresamp vshp vshn botp botn resp resn trim4 0 0 0 0 smp n10 ibr vddd vdda 0 resamp
VTRIM4 trim4 0 {vddd}
XCRP resp 0 cap_cmim w=18.3u l=18.3u
XCRN resn 0 cap_cmim w=18.3u l=18.3u

* loads and wires of the top level
CWVSHP vshp 0 40f
CWVSHN vshn 0 40f
CWRESP resp 0 20f
CWRESN resn 0 20f
CWBOTP botp 0 20f
CWBOTN botn 0 20f
CWSTB stb 0 60f
CWSMP smp 0 15f
CS0 s0 0 40f
CS1 s1 0 40f
CS2 s2 0 40f
CS3 s3 0 40f
CEVEN even 0 80f
CODD odd 0 80f

.save v(clk) v(stb) v(smp) v(s1) v(s2) v(force) v(vshp) v(vshn) v(botp) v(botn)
+ v(xresamp.bgp) v(xresamp.bgn) v(xcomp0.clkb)
+ v(op0) v(op1) v(op2) v(op3) v(op4) v(op5) v(op6) v(op7) v(op8) v(op9) v(op10) v(op11) v(op12) v(op13)
+ v(on0) v(on1) v(on2) v(on3) v(on4) v(on5) v(on6) v(on7) v(on8) v(on9) v(on10) v(on11) v(on12) v(on13)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14)
+ v(xtap.gn0) v(xtap.gp0) v(xtap.gn14) v(xtap.gp14) v(xtap.sg7)
+ v(xtap.sgp1) v(xtap.sgp2) v(xtap.sgp3) v(xtap.sgp4) v(xtap.sgp5) v(xtap.sgp6)
+ v(xtap.sgp8) v(xtap.sgp9) v(xtap.sgp10) v(xtap.sgp11) v(xtap.sgp12) v(xtap.sgp13)
+ v(xtap.sgn1) v(xtap.sgn2) v(xtap.sgn3) v(xtap.sgn4) v(xtap.sgn5) v(xtap.sgn6)
+ v(xtap.sgn8) v(xtap.sgn9) v(xtap.sgn10) v(xtap.sgn11) v(xtap.sgn12) v(xtap.sgn13)
+ v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15) v(n16)
+ v(n17) v(n18) v(n19) v(n20) v(n21) v(n22) v(n23) v(n24) v(n25) v(n26) v(n27) v(n28) v(n29) v(n30) v(n31)
+ i(vrefp)
* The operating point at slow only converges with a shunt on every node. 10 GOhm
* takes about 0.1 nA from a node, far below anything measured here.
.options rshunt=1e10
.tran 10p {19*tclk} 0 20p

.control
set wr_singlescale
set wr_vecnames
run
wrdata tapsel_timing.txt all
let ladder_kohm = 0.5e-3 / abs(i(vrefp)[0])
print ladder_kohm
.endc
.end
