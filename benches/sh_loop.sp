S/H op-amp differential loop gain in hold, DC gain and hold noise

* Supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibn 0 ibn 10u
vcmi_src vcmi_s 0 0.3
rcmi vcmi_s vcmi 5k
ccmi vcmi 0 2p
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 700
vin_src vin_s 0 0.6
rinp vin_s vinp 50
rinn vin_s vinn 50
vres_src res_s 0 0.5
rresp res_s resp 2k
rresn res_s resn 2k

* Hold configuration as in P1
* Pair A is flipped around the op-amp and pair B samples the residue input. Pair B must not
* float, because its plates then have no DC path at the cold corner.
va_h a_h 0 {vddd}
vb_h b_h 0 0
va_se a_se 0 0
va_sv a_sv 0 0
va_sr a_sr 0 0
vb_se b_se 0 {vddd}
vb_sr b_sr 0 {vddd}
vb_rst b_rst 0 0
xcaps vinp vinn resp resn platep platen vshp vshn vcmi vcm a_se a_sv a_sr a_h b_se b_sr b_h b_rst vddd 0 sh_caps
xop gatep gaten vshp vshn vcm ibn vdda 0 sh_opamp

* Plate bias
* The plates float in hold, so 1 GOhm sets their DC from the hold common mode. The sources
* also close a DC-only differential loop that holds the outputs balanced, because the
* operating point does not converge with the op-amp open at DC. Its corner with the plates is
* near 300 Hz, far below the sweep.
vplate plate_cm 0 0.3
bplp plate_bp 0 v = v(plate_cm) - 0.5*(v(vshp) - v(vshn))
bpln plate_bn 0 v = v(plate_cm) + 0.5*(v(vshp) - v(vshn))
rbp platep plate_bp 1e9 noisy=0
rbn platen plate_bn 1e9 noisy=0

* Loop break at the op-amp gates
* The inductors keep the DC path and open the loop in AC, the capacitors drive the gates.
lbp platep gatep 1e9
lbn platen gaten 1e9
cdp drive_p gatep 1
cdn drive_n gaten 1
vdp drive_p 0 dc 0 ac 0.5
vdn drive_n 0 dc 0 ac 0.5 180

* Gate load on the plate side
* A replica op-amp with the same output load, AC-coupled to the plates and biased on its own.
xrep repip repin repp repn vcm ibn_rep vdda 0 sh_opamp
ibn_rep 0 ibn_rep 10u
crepp repp 0 1.7p
crepn repn 0 1.7p
ccrp platep repip 1
ccrn platen repin 1
brep_p rep_bp 0 v = v(plate_cm) - 0.5*(v(repp) - v(repn))
brep_n rep_bn 0 v = v(plate_cm) + 0.5*(v(repp) - v(repn))
lrp rep_bp repip 1e9
lrn rep_bn repin 1e9

* Loads: resamp coupling capacitors through their switches, comparators and wire
* The 500 Ohm gate resistors stand for resamp's gate hold. Their noise is part of the coupling
* kT/C budget, so they are noiseless here.
vgate gate_s 0 0.45
rgate_p gate_s gatep_ra 500 noisy=0
rgate_n gate_s gaten_ra 500 noisy=0
xswp1 vshp vddd ccp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xswp2 vshp 0 ccp vddd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xswn1 vshn vddd ccn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xswn2 vshn 0 ccn vddd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xccp gatep_ra ccp cap_cmim w=19.15e-6 l=19.15e-6
xccn gaten_ra ccn cap_cmim w=19.15e-6 l=19.15e-6
cbpp ccp 0 16f
cbpn ccn 0 16f
* 14 comparator inputs at 45 fF each, and 50 fF of wire
clp vshp 0 680f
cln vshn 0 680f

.control
save v(platep) v(platen) v(gatep) v(gaten) v(repp) v(repn) v(repip) v(repin)

* Input hold at 0.3 V (ac1), residue hold at 0.4 V (ac2)
alter vplate dc = 0.3
ac dec 40 10k 10g
alter vplate dc = 0.4
ac dec 40 10k 10g

* Loop gain, phase margin and open-loop gain of each
foreach case ac1 ac2
  setplot $case
  let loop = -(v(platep) - v(platen))/(v(gatep) - v(gaten))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let gain = (v(repp) - v(repn))/(v(repip) - v(repin))
  meas ac gain_low find vdb(gain) at=10k
  meas ac loop_low find loop_db at=10k
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_unity find loop_deg at=unity_hz
  meas ac phase_low find loop_deg at=10k
  let margin = 180 + phase_unity - phase_low
  if phase_unity > phase_low
    let margin = -1000
  end
  print gain_low loop_low phase_low unity_hz margin
end

* Hold noise
* Estimate from .noise, since the devices are silent in transient. The break is shorted first.
alter vplate dc = 0.3
alter lbp = 1e-12
alter lbn = 1e-12
alter cdp = 1e-18
alter cdn = 1e-18
delete all
noise v(vshp,vshn) vdp dec 40 100k 10g
let hold_noise_uv = 1e6*onoise_total

* A loop phase that leads at the crossing means a broken measurement, so no figure is printed
let phase_margin_deg = ac1.margin
if ac2.margin < phase_margin_deg
  let phase_margin_deg = ac2.margin
end
if phase_margin_deg < -900
  echo "error: loop phase does not lag at the crossing"
  let phase_margin_deg = unknown_vector
end
let unity_gain_mhz = ac1.unity_hz/1e6
if ac2.unity_hz < ac1.unity_hz
  let unity_gain_mhz = ac2.unity_hz/1e6
end
let dc_gain_db = ac1.gain_low
if ac2.gain_low < dc_gain_db
  let dc_gain_db = ac2.gain_low
end
print phase_margin_deg unity_gain_mhz dc_gain_db hold_noise_uv
.endc
.end
