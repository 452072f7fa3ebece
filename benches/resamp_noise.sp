resamp_noise: output noise of the residue amplifier while it amplifies, referred to the plates

* Amplify state: SMP low, both plates on the level-0 taps, sampling switch closed.
* The released gates float, so a noiseless 10 MOhm to VGCM gives them an operating point;
* its corner sits near 25 kHz, below the band that is integrated (100 kHz up).
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibref ibref 0 10u
xib1 ibref ibref vdda vdda sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xib2 ibn ibref vdda vdda sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
vcmrs vcmrs 0 0.50625
rcmr vcmrs vcmr 600
vcmis vcmis 0 0.25
rcmi vcmis vcmi 300
vshs vshs 0 0.6
rshp vshs vshp 100
rshn vshs vshn 100
cshp vshp 0 160f
cshn vshn 0 160f
rt4 vddd t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
rsmp 0 smp 200

* ladder taps at level 0 through the ladder's Thevenin resistance, tap switch stand-in closed
vtpp tapps 0 0.6 ac 1
vtpn tapns 0 0.6
rtpp tapps tapp 750
rtpn tapns tapn 750
vtgp tgp 0 {0.6+vddd}
vtgn tgn 0 {0.6+vddd}
xtsp botp tgp tapp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xtsn botn tgn tapn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
cbusp botp 0 120f
cbusn botn 0 120f

xdut vshp vshn botp botn outp outn t4 t3 t2 t1 t0 smp vcmr ibn vddd vdda 0 resamp
rgp xdut.gp xdut.vgcm 10meg noisy=0
rgn xdut.gn xdut.vgcm 10meg noisy=0

* S/H sampling pair with the switch stand-in closed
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

.control
op
ac lin 1 1meg 1meg
let gain_band = mag(v(outp) - v(outn))
noise v(outp,outn) vtpp dec 20 100k 20g 1
setplot noise2
let gain = ac1.gain_band
let amp_noise_uv = 1e6*onoise_total/gain
print gain amp_noise_uv
.endc
.end
