S/H op-amp common-mode loop gain in hold, from the output impedance

* Supplies, bias and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xbias ibn ibr vcmi vdda 0 bias
xibr ibr ibr 0 0 sg13_lv_nmos w=1.7u l=1u ng=1 ad=0.58p as=0.58p pd=4.08u ps=4.08u
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 700
vin_src vin_s 0 0.6
rinp vin_s vinp 50
rinn vin_s vinn 50
vres_src res_s 0 0.4
rresp res_s resp 2k
rresn res_s resn 2k

* Hold configuration as in P1
* Pair B is held in its reset state, where both of its plates have a DC path (see sh_loop).
va_h a_h 0 {vddd}
vb_h b_h 0 0
va_se a_se 0 0
va_sv a_sv 0 0
va_sr a_sr 0 0
vb_se b_se 0 {vddd}
vb_sr b_sr 0 0
vb_rst b_rst 0 {vddd}
xcaps vinp vinn resp resn platep platen vshp vshn vcmi vcm a_se a_sv a_sr a_h b_se b_sr b_h b_rst vddd 0 sh_caps
xop platep platen vshp vshn vcm ibn vdda 0 sh_opamp

* Plate bias
* The plates float in hold, so 1 GH inductors set their DC at the hold common mode, VCMI in the
* input hold and 0.2 V above it in the residue hold. A large resistor does not do, because the
* input pair's gate current (about 40 pA) moves the plates by tens of mV through 1 GOhm. The
* sources also close a DC-only differential loop that keeps the outputs balanced, because the
* operating point does not converge with the op-amp open at DC.
vshift shift 0 0
bplp plate_bp 0 v = v(vcmi) + v(shift) - 0.5*(v(vshp) - v(vshn))
bpln plate_bn 0 v = v(vcmi) + v(shift) + 0.5*(v(vshp) - v(vshn))
lbp_dc plate_bp platep 1e9
lbn_dc plate_bn platen 1e9

* Bootstrapped hold switches of pair A
* They are on for the whole analysis, and a bootstrap capacitor holds no charge at DC, so the top
* plates are set through 1 GH to 0.9 VDDD above the output, the Vgs that they reach in sh_step.
bboot_p boot_p 0 v = v(vshp) + 0.9*v(vddd)
bboot_n boot_n 0 v = v(vshn) + 0.9*v(vddd)
lboot_p boot_p xcaps.tahp 1e9
lboot_n boot_n xcaps.tahn 1e9

* Loads: resamp coupling capacitors, comparators and wire
* 400 Ohm stands for resamp's bootstrapped tracking switch, 500 Ohm for its gate hold and 100 fF
* for its input gate.
vgate gate_s 0 0.45
rgate_p gate_s gatep_ra 500
rgate_n gate_s gaten_ra 500
cgate_p gatep_ra 0 100f
cgate_n gaten_ra 0 100f
rtrack_p vshp ccp 400
rtrack_n vshn ccn 400
xccp gatep_ra ccp cap_cmim w=20e-6 l=20e-6
xccn gaten_ra ccn cap_cmim w=20e-6 l=20e-6
cbpp ccp 0 18f
cbpn ccn 0 18f
* 14 comparator inputs at 45 fF each, and 50 fF of wire
clp vshp 0 680f
cln vshn 0 680f

* Common-mode test current into both outputs
iinjp 0 vshp dc 0 ac 1
iinjn 0 vshn dc 0 ac 1

* Loop break
* The loop cannot be opened inside the cell, so we measure the output impedance as it is and
* with the first-stage outputs (x1, x2) held by large capacitors. Every common-mode loop passes
* through them, the CMFB as well as the positive path from the outputs through the hold
* capacitors to the input pair and its tail. With x held the circuit has no loop left, and with
* the outputs shorted no loop has a signal, so Blackman's relation gives the return ratio of every
* loop through x as T = Zheld/Zclosed - 1. That includes the output stage's own Miller loop, so
* the margin reads lower than the CMFB loop's alone: done the same way on the differential loop,
* it gives 42 deg where sh_loop gives 69 deg.
cheldp xop.x1 0 1e-18
cheldn xop.x2 0 1e-18

.control
save vshp vshn

* Input hold (ac1, ac2) and residue hold (ac3, ac4)
alter vshift dc = 0
ac dec 40 10k 10g
alter cheldp = 1
alter cheldn = 1
ac dec 40 10k 10g
alter vshift dc = 0.2
alter cheldp = 1e-18
alter cheldn = 1e-18
ac dec 40 10k 10g
alter cheldp = 1
alter cheldn = 1
ac dec 40 10k 10g

* Input hold
setplot ac2
let zheld = (v(vshp) + v(vshn))/2
setplot ac1
let zclosed = (v(vshp) + v(vshn))/2
let tloop = ac2.zheld/zclosed - 1
let tmag = mag(tloop)
let tdeg = 180/pi*cph(tloop)
let t_real = real(tloop)
meas ac unity when tmag=1 fall=1
meas ac phase find tdeg when tmag=1 fall=1
meas ac low find tmag at=10k
meas ac real_low find t_real at=10k
meas ac peak max tmag
let margin = 180 + phase

* Residue hold
setplot ac4
let zheld = (v(vshp) + v(vshn))/2
setplot ac3
let zclosed = (v(vshp) + v(vshn))/2
let tloop = ac4.zheld/zclosed - 1
let tmag = mag(tloop)
let tdeg = 180/pi*cph(tloop)
let t_real = real(tloop)
meas ac unity when tmag=1 fall=1
meas ac phase find tdeg when tmag=1 fall=1
meas ac low find tmag at=10k
meas ac real_low find t_real at=10k
meas ac peak max tmag
let margin = 180 + phase

* A loop gain that is negative or peaks far above its low-frequency value means a broken
* measurement or a loop that crosses 0 dB more than once, so no figure is printed then.
let margin_input = ac1.margin
let margin_residue = ac3.margin
let unity_gain_mhz = min(ac1.unity, ac3.unity)/1e6
let loop_low_db = 20*log10(min(ac1.low, ac3.low))
let peak_over_low_db = 20*log10(max(ac1.peak/ac1.low, ac3.peak/ac3.low))
print margin_input margin_residue unity_gain_mhz loop_low_db peak_over_low_db
if ac1.real_low > 0 and ac3.real_low > 0
  if peak_over_low_db < 1
    let phase_margin_deg = min(margin_input, margin_residue)
    print phase_margin_deg
  else
    echo "error: the common-mode loop gain peaks above its low-frequency value"
  end
else
  echo "error: the common-mode loop is not negative feedback at low frequency"
end
.endc
.end
