resamp CMFB loop gain at the output, with the S/H sampling pair as load

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias vbias 0 {vdd}
ibref ibref 0 10u
xib1 ibref ibref vbias vbias sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xib2 ibn ibref vbias vbias sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
vcmr_src vcmr_s 0 0.50625
rcmr vcmr_s vcmr 600
vcmi_src vcmi_s 0 0.25
rcmi vcmi_s vcmi 300

* S/H output at its common mode, 14 comparator gates and wire
vsh_src vsh_s 0 0.6
rshp vsh_s vshp 100
rshn vsh_s vshn 100
cshp vshp 0 160f
cshn vshn 0 160f

* trim code 16, gates held, plates tracking VSH
vt_hi t_hi 0 {vddd}
rt4 t_hi t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
vsmp smp_s 0 {vddd}
rsmp smp_s smp 200

* open tap switches and bus wire, estimate
cbusp botp 0 120f
cbusn botn 0 120f

xdut vshp vshn botp botn outp outn t4 t3 t2 t1 t0 smp vcmr ibn vddd vdda 0 resamp

* S/H sampling pair with the residue-sampling switch stand-in of resamp_trim closed, the idle
* pair's switches open as drawn in sh_caps, 20 fF of wire a side
cwp outp 0 20f
cwn outn 0 20f
vsgn sgn 0 {vddd+0.25}
vsgp sgp 0 -0.25
xssnp outp sgn holdp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsspp outp sgp holdp vddd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xssnn outn sgn holdn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsspn outn sgp holdn vddd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xcsp holdp vcmi cap_cmim w=18.3u l=18.3u
xcsn holdn vcmi cap_cmim w=18.3u l=18.3u
cbsp holdp 0 15f
cbsn holdn 0 15f
xinp outp 0 idlep 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xipp outp vddd idlep vddd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xinn outn 0 idlen 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xipn outn vddd idlen vddd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xcip idlep vcmi cap_cmim w=18.3u l=18.3u
xcin idlen vcmi cap_cmim w=18.3u l=18.3u

* common-mode test current into both outputs
iinjp 0 outp dc 0 ac 1
iinjn 0 outn dc 0 ac 1

* The loop cannot be opened inside the cell, so we measure the output impedance twice,
* once as it is and once with the CMFB control node frozen by a large capacitor. With the
* output shorted the loop has no signal, so Blackman's relation gives T = Zopen/Zclosed - 1.
cfreeze xdut.nctl 0 1e-18

* The bootstrap capacitors of the plate switches float while SMP is high. A 10 GOhm path from
* every node to ground gives them an operating point (switches off, plates at ground), which
* the loop does not see, and keeps ngspice off its transient fallback.
.option rshunt=1e10

.control
op
let out_cm_mv = 1e3*((v(outp) + v(outn))/2)
let cm_error_mv = out_cm_mv - 506.25
print out_cm_mv cm_error_mv

save v(outp) v(outn)
ac dec 40 10k 100g
let zclosed = (v(outp) + v(outn))/2
alter cfreeze = 1
ac dec 40 10k 100g
let zopen = (v(outp) + v(outn))/2
let tloop = zopen/ac1.zclosed - 1
let tmag = mag(tloop)
let tphase = 180/pi*cph(tloop)

meas ac unity_hz when tmag=1 fall=1
meas ac phase_at_unity find tphase when tmag=1 fall=1
meas ac loop_dc find tmag at=10k
let phase_margin_deg = 180 + phase_at_unity
let unity_mhz = unity_hz/1e6
let loop_gain_db = 20*log10(loop_dc)
print phase_margin_deg unity_mhz loop_gain_db
.endc
.end
