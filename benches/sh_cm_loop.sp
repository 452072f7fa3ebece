S/H op-amp common-mode feedback loop gain in hold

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
xop platep platen vshp vshn vcm ibn vdda 0 sh_opamp cmbreak=1

* Plate bias
* The plates float in hold, so 1 GOhm sets their DC from the hold common mode. The sources
* also close a DC-only differential loop that holds the outputs balanced, because the
* operating point does not converge with the op-amp open at DC.
vplate plate_cm 0 0.3
bplp plate_bp 0 v = v(plate_cm) - 0.5*(v(vshp) - v(vshn))
bpln plate_bn 0 v = v(plate_cm) + 0.5*(v(vshp) - v(vshn))
rbp platep plate_bp 1e9
rbn platen plate_bn 1e9

* Loop break at the error amplifier's gate
* The cell opens its sense-to-gate connection with cmbreak=1 and keeps a replica gate on the
* sense node. The inductor keeps the DC path, the capacitor drives the gate.
lcm xop.cms xop.cmg 1e9
ccm drive_cm xop.cmg 1
vcmdrive drive_cm 0 dc 0 ac 1

* Loads: resamp coupling capacitors through their switches, comparators and wire
vgate gate_s 0 0.45
rgate_p gate_s gatep_ra 500
rgate_n gate_s gaten_ra 500
xswp1 vshp vddd ccp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xswp2 vshp 0 ccp vddd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xswn1 vshn vddd ccn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xswn2 vshn 0 ccn vddd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xccp gatep_ra ccp cap_cmim w=19.15e-6 l=19.15e-6
xccn gaten_ra ccn cap_cmim w=19.15e-6 l=19.15e-6
cbpp ccp 0 16f
cbpn ccn 0 16f
* 14 comparator inputs at 15 fF each in reset, and 50 fF of wire
clp vshp 0 260f
cln vshn 0 260f

.control
save v(xop.cms) v(xop.cmg)

* Input hold at 0.3 V (ac1), residue hold at 0.4 V (ac2)
alter vplate dc = 0.3
ac dec 40 10k 10g
alter vplate dc = 0.4
ac dec 40 10k 10g

* CMFB alone (ac3), with the plates held so that the path through the hold capacitors is cut
alter vplate dc = 0.3
alter rbp = 1
alter rbn = 1
ac dec 40 10k 10g

* The loop gain must be positive at low frequency and its phase must lag. Otherwise the path from
* the output common mode through the hold capacitors to the tail outweighs the CMFB, the broken
* loop is unstable on its own and a Bode margin means nothing, so no figure is printed.
foreach case ac1 ac2 ac3
  setplot $case
  let loop = -v(xop.cms)/v(xop.cmg)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac loop_low find loop_db at=10k
  meas ac phase_low find loop_deg at=10k
  let loop_real = real(loop)
  meas ac real_low find loop_real at=10k
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_unity find loop_deg at=unity_hz
  let margin = 180 + phase_unity - phase_low
  let lag_ok = 0
  if phase_unity < phase_low
    let lag_ok = 1
  end
  print loop_low phase_low real_low unity_hz margin lag_ok
end
let cmfb_alone_pm_deg = ac3.margin
print cmfb_alone_pm_deg

if ac1.real_low > 0 and ac1.lag_ok > 0
  if ac2.real_low > 0 and ac2.lag_ok > 0
    let phase_margin_deg = ac1.margin
    if ac2.margin < phase_margin_deg
      let phase_margin_deg = ac2.margin
    end
    let unity_gain_mhz = ac1.unity_hz/1e6
    if ac2.unity_hz < ac1.unity_hz
      let unity_gain_mhz = ac2.unity_hz/1e6
    end
    let loop_low_db = ac1.loop_low
    if ac2.loop_low < loop_low_db
      let loop_low_db = ac2.loop_low
    end
    print phase_margin_deg unity_gain_mhz loop_low_db
  else
    echo "error: common-mode loop gain in the residue hold is negative at low frequency or has no phase lag"
  end
else
  echo "error: common-mode loop gain in the input hold is negative at low frequency or has no phase lag"
end
.endc
.end
