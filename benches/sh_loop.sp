S/H op-amp differential loop gain in hold, DC gain and hold noise

* Supplies, bias and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xbias ibn ibn_rep vcmi vdda 0 bias
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 700
vin_src vin_s 0 0.6
rinp vin_s vinp 50
rinn vin_s vinn 50
vres_src res_s 0 0.4
rresp res_s resp 2k
rresn res_s resn 2k

* Hold configuration as in P1
* Pair A is flipped around the op-amp. Pair B is held in its reset state, where both of its
* plates have a DC path. In P1 it samples the residue instead, but it has no connection to the
* op-amp then, and a bootstrapped switch that is on has no DC operating point.
va_h a_h 0 {vddd}
vb_h b_h 0 0
va_se a_se 0 0
va_sv a_sv 0 0
va_sr a_sr 0 0
vb_se b_se 0 {vddd}
vb_sr b_sr 0 0
vb_rst b_rst 0 {vddd}
xcaps vinp vinn resp resn platep platen vshp vshn vcmi vcm a_se a_sv a_sr a_h b_se b_sr b_h b_rst vddd 0 sh_caps
xop gatep gaten vshp vshn vcm ibn vdda 0 sh_opamp

* Plate bias
* The plates float in hold, so 1 GH inductors set their DC at the hold common mode, VCMI in the
* input hold and 0.2 V above it in the residue hold. A large resistor does not do, because the
* input pair's gate current (about 40 pA) moves the plates by tens of mV through 1 GOhm. The
* sources also close a DC-only differential loop that holds the outputs balanced, because the
* operating point does not converge with the op-amp open at DC.
vshift shift 0 0
bplp plate_bp 0 v = v(vcmi) + v(shift) - 0.5*(v(vshp) - v(vshn))
bpln plate_bn 0 v = v(vcmi) + v(shift) + 0.5*(v(vshp) - v(vshn))
lbp_dc plate_bp platep 1e9
lbn_dc plate_bn platen 1e9

* Loop break at the op-amp gates
* The inductors keep the DC path and open the loop in AC, the capacitors drive the gates.
lbp platep gatep 1e9
lbn platen gaten 1e9
cdp drive_p gatep 1
cdn drive_n gaten 1
vdp drive_p 0 dc 0 ac 0.5
vdn drive_n 0 dc 0 ac 0.5 180

* Gate load on the plate side, and the open-loop gain
* A replica op-amp with the same output load, AC-coupled to the plates and biased on its own at
* the hold common mode, with a differential input vdiff. A DC sweep of vdiff gives its open-loop
* gain at the balance point and with the outputs at +-0.25 V a side. Each sweep point starts from
* the one before, which converges where a DC loop around the replica often does not.
xrep repip repin repp repn vcm ibn_rep vdda 0 sh_opamp
crepp repp 0 1.7p
crepn repn 0 1.7p
ccrp platep repip 1
ccrn platen repin 1
vdiff diff 0 0
brep_p rep_bp 0 v = v(vcmi) + v(shift) + 0.5*v(diff)
brep_n rep_bn 0 v = v(vcmi) + v(shift) - 0.5*v(diff)
lrp rep_bp repip 1e9
lrn rep_bn repin 1e9

* Bootstrapped hold switches of pair A
* They are on for the whole analysis, and a bootstrap capacitor holds no charge at DC, so the top
* plates are set through 1 GH to 0.9 VDDD above the output, the Vgs that they reach in sh_step.
bboot_p boot_p 0 v = v(vshp) + 0.9*v(vddd)
bboot_n boot_n 0 v = v(vshn) + 0.9*v(vddd)
lboot_p boot_p xcaps.tahp 1e9
lboot_n boot_n xcaps.tahn 1e9

* Loads: resamp coupling capacitors, comparators and wire
* 400 Ohm stands for resamp's bootstrapped tracking switch, 500 Ohm for its gate hold and 100 fF
* for its input gate. Their noise belongs to the coupling kT/C budget, so they are noiseless here.
vgate gate_s 0 0.45
rgate_p gate_s gatep_ra 500 noisy=0
rgate_n gate_s gaten_ra 500 noisy=0
cgate_p gatep_ra 0 100f
cgate_n gaten_ra 0 100f
rtrack_p vshp ccp 400 noisy=0
rtrack_n vshn ccn 400 noisy=0
xccp gatep_ra ccp cap_cmim w=20e-6 l=20e-6
xccn gaten_ra ccn cap_cmim w=20e-6 l=20e-6
cbpp ccp 0 18f
cbpn ccn 0 18f
* 14 comparator inputs at 45 fF each, and 50 fF of wire
clp vshp 0 680f
cln vshn 0 680f

* kT/C of one pair capacitor at the corner's temperature
vktc ktc_in 0 dc 0 ac 0
rktc ktc_in ktc 1k
cktc ktc 0 0.5p

.control
save v(platep) v(platen) v(gatep) v(gaten) v(repp) v(repn) v(repip) v(repin)

* Open-loop gain of the replica in the input hold (shift 0) and the residue hold (shift 0.2)
* The gain is the slope of the DC transfer where the outputs are balanced and where they are
* -0.25 V and +0.25 V a side. Each sweep starts at the balance point and walks out, because a
* sweep that starts with the outputs against the rails can stay there.
foreach shift 0 0.2
  reset
  alter vshift dc = $shift
  dc vdiff 0 0.4m 0.5u
  let out_diff = v(repp) - v(repn)
  let slope = deriv(out_diff)
  meas dc gain_balance find slope at=0
  meas dc gain_high_end find slope when out_diff=0.5 cross=1
  set rising = $curplot
  reset
  alter vshift dc = $shift
  dc vdiff 0 -0.4m -0.5u
  let out_diff = v(repp) - v(repn)
  let slope = deriv(out_diff)
  meas dc gain_low_end find slope when out_diff=-0.5 cross=1
  let gain_db = 20*log10(min(min({$rising}.gain_balance, {$rising}.gain_high_end), gain_low_end))
  let gain_balance_db = 20*log10({$rising}.gain_balance)
  print gain_balance_db gain_db
  if $shift = 0
    set input_hold = $curplot
  else
    set residue_hold = $curplot
  end
end

* Loop gain and phase margin
reset
alter vshift dc = 0
ac dec 40 10k 10g
set input_loop = $curplot
reset
alter vshift dc = 0.2
ac dec 40 10k 10g
set residue_loop = $curplot
foreach case $input_loop $residue_loop
  setplot $case
  let loop = -(v(platep) - v(platen))/(v(gatep) - v(gaten))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let loop_real = real(loop)
  meas ac loop_low find loop_db at=10k
  meas ac real_low find loop_real at=10k
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_unity find loop_deg at=unity_hz
  let margin = 180 + phase_unity
  if real_low < 0
    let margin = -1000
  end
  print loop_low unity_hz margin
end

* Hold noise
* Estimate from .noise, since the devices are silent in transient. The break is shorted first.
reset
alter vshift dc = 0
alter lbp = 1e-12
alter lbn = 1e-12
alter cdp = 1e-18
alter cdn = 1e-18
delete all
noise v(ktc) vktc dec 20 1k 1t
let ktc_diff_uv = 1e6*sqrt(2)*onoise_total
set ktc_plot = $curplot
noise v(vshp,vshn) vdp dec 40 100k 10g
let hold_noise_uv = 1e6*onoise_total
let ktc_diff_uv = {$ktc_plot}.ktc_diff_uv

* The margin is read from the unwrapped phase, which starts near 0 at low frequency for negative
* feedback. The dominant pole sits near 30 kHz, so the phase at the sweep start is no reference.
* A loop gain that is not positive at low frequency means a broken measurement, so no figure is
* printed.
let phase_margin_deg = min({$input_loop}.margin, {$residue_loop}.margin)
if phase_margin_deg < -900
  echo "error: the loop is not negative feedback at low frequency"
  let phase_margin_deg = unknown_vector
end
let unity_gain_mhz = min({$input_loop}.unity_hz, {$residue_loop}.unity_hz)/1e6
let gain_input_hold_db = {$input_hold}.gain_db
let gain_residue_hold_db = {$residue_hold}.gain_db
let dc_gain_db = min(gain_input_hold_db, gain_residue_hold_db)
let dc_gain_balanced_db = min({$input_hold}.gain_balance_db, {$residue_hold}.gain_balance_db)
print phase_margin_deg unity_gain_mhz dc_gain_db dc_gain_balanced_db gain_input_hold_db gain_residue_hold_db
print hold_noise_uv ktc_diff_uv
.endc
.end
