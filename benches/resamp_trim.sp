resamp_trim: one residue cycle of the residue amplifier, from the S/H's phase-edge step

* run parameters; tafcyc.resamp_trim appends its own .param lines, which override these
.param code = 16
.param level = 0
.param residue = 0.04
.param vsh_prev = -0.46
.param strobe = 14.9n
.param tap_close = 16.1n
.param sample_open = 25n
.param phase = 25n
.param tau_sh = 1.5n
.param edge = 6n

* derived values
.param vshp_prev = {0.6 + vsh_prev/2}
.param vshn_prev = {0.6 - vsh_prev/2}
.param vshp_new = {0.6 + (level*0.0625 + residue)/2}
.param vshn_new = {0.6 - (level*0.0625 + residue)/2}
.param prev_level = {max(-7, min(7, floor(vsh_prev/0.0625 + 0.5)))}
.param prevp = {0.6 + prev_level*0.03125}
.param prevn = {0.6 - prev_level*0.03125}
.param tapp = {0.6 + level*0.03125}
.param tapn = {0.6 - level*0.03125}
.param tstop = {edge + sample_open + 0.6n}

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcmrs vcmrs 0 0.50625
rcmr vcmrs vcmr 600
vcmis vcmis 0 0.25
rcmi vcmis vcmi 300

* IBN from a PMOS mirror as in the bias cell, on its own supply so it stays out of the power
vbias vbias 0 {vdd}
ibref ibref 0 10u
xib1 ibref ibref vbias vbias sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xib2 ibn ibref vbias vbias sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* S/H output: the previous value, then the new one settling from the phase edge, through the
* closed-loop output resistance, with the fourteen comparator gates and wire
vshps vshps 0 exp({vshp_prev} {vshp_new} {edge} {tau_sh} 1 1n)
vshns vshns 0 exp({vshn_prev} {vshn_new} {edge} {tau_sh} 1 1n)
rshp vshps vshp 100
rshn vshns vshn 100
cshp vshp 0 160f
cshn vshn 0 160f

* trim pins
vt4 t4s 0 {vddd*floor(code/16)}
vt3 t3s 0 {vddd*(floor(code/8) - 2*floor(code/16))}
vt2 t2s 0 {vddd*(floor(code/4) - 2*floor(code/8))}
vt1 t1s 0 {vddd*(floor(code/2) - 2*floor(code/4))}
vt0 t0s 0 {vddd*(code - 2*floor(code/2))}
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

* SMP: the end of the previous amplify window, which charges the bootstrap capacitors,
* tracking, then the strobe
vsmp smps 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0 3.5n 0 3.6n {vddd} {edge+strobe-0.05n} {vddd} {edge+strobe+0.05n} 0)
rsmp smps smp 200

* Fixture group: ladder taps and tap switches
* Stand-in for tapsel's switch until it is redesigned for 0.3 ns: an NMOS whose gate rises to
* the tap voltage plus VDDD, as a bootstrapped switch would, which with the ladder's 750 Ohm
* settles the plate with about 0.27 ns at slow. The previous level's taps hold the plates in
* the earlier amplify window and open 0.4 ns before SMP rises.
vtpp tapps 0 pwl(0 {prevp} {edge} {prevp} {edge+0.1n} {tapp})
vtpn tapns 0 pwl(0 {prevn} {edge} {prevn} {edge+0.1n} {tapn})
rtpp tapps tapp 750
rtpn tapns tapn 750
vtgp tgps 0 pwl(0 0 0.5n 0 0.6n {prevp+vddd} 3.1n {prevp+vddd} 3.2n 0 {edge+tap_close-0.05n} 0 {edge+tap_close+0.05n} {tapp+vddd})
vtgn tgns 0 pwl(0 0 0.5n 0 0.6n {prevn+vddd} 3.1n {prevn+vddd} 3.2n 0 {edge+tap_close-0.05n} 0 {edge+tap_close+0.05n} {tapn+vddd})
rtgp tgps tgp 200
rtgn tgns tgn 200
xtsp botp tgp tapp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xtsn botn tgn tapn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* estimate: 14 open tap switches and the bus wire
cbusp botp 0 120f
cbusn botn 0 120f

xdut vshp vshn botp botn outp outn t4 t3 t2 t1 t0 smp vcmr ibn vddd vdda 0 resamp

* Fixture group: S/H sampling pair, with 20 fF of wire a side
* sh_caps samples the residue through a bootstrapped 4 um NMOS, about 0.3 kOhm at every level at
* slow. It stands here as a plain 300 Ohm switch, so the held value is the amplifier's output as
* the switch opens, with neither charge injection nor a level-dependent resistance.
cwp outp 0 20f
cwn outn 0 20f
vsg sgs 0 pwl(0 1 {edge+sample_open-0.05n} 1 {edge+sample_open+0.05n} 0)
ssp outp holdp sgs 0 sample_switch
ssn outn holdn sgs 0 sample_switch
.model sample_switch sw vt=0.5 vh=0.1 ron=300 roff=1e12
xcsp holdp vcmi cap_cmim w=18.3u l=18.3u
xcsn holdn vcmi cap_cmim w=18.3u l=18.3u
cbsp holdp 0 15f
cbsn holdn 0 15f
* the idle pair's open residue switches, as drawn in sh_caps, gates at VSS
xinp outp 0 idlep 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinn outn 0 idlen 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcip idlep vcmi cap_cmim w=18.3u l=18.3u
xcin idlen vcmi cap_cmim w=18.3u l=18.3u

* While SMP is high the bootstrap islands are held only by off-state leakage, and at slow one
* run's operating point failed outright. Start them where a charged capacitor holds them.
.nodeset v(xdut.bbp)={vshp_prev} v(xdut.bzp)={vshp_prev} v(xdut.bgp)={vshp_prev+0.85*vddd}
+ v(xdut.btp)={vshp_prev+0.85*vddd} v(xdut.bbn)={vshn_prev} v(xdut.bzn)={vshn_prev}
+ v(xdut.bgn)={vshn_prev+0.85*vddd} v(xdut.btn)={vshn_prev+0.85*vddd}

.save v(outp) v(outn) v(holdp) v(holdn) v(botp) v(botn) v(vshp) v(vshn) v(xdut.gp) v(xdut.gn)
+ v(xdut.bgp) v(xdut.bgn) i(vdda) i(vddd)
+ @n.xdut.xmtp.nsg13_lv_pmos[vds] @n.xdut.xmtp.nsg13_lv_pmos[vdss]
+ @n.xdut.xmip.nsg13_lv_pmos[vds] @n.xdut.xmip.nsg13_lv_pmos[vdss]
+ @n.xdut.xmcp.nsg13_lv_pmos[vds] @n.xdut.xmcp.nsg13_lv_pmos[vdss]

* Every node gets 100 GOhm to ground. Without it a run at slow, code 31, failed every stepping
* and the transient operating point; with it dynamic gmin stepping converges, and the gain moves
* by about 1e-4.
.option rshunt=1e11

* A 100 ps step limit moves the gain by 4 ppm and the settled fraction by 1.4e-4 from a 25 ps
* limit, at code 16 at tt on the extracted netlist, and takes a third less time.
.tran 10p {tstop} 0 100p

* gate and plates at release, against the S/H output
.meas tran vsh_release find par('v(vshp)-v(vshn)') at={edge+strobe-0.1n}
.meas tran plate_release find par('v(botp)-v(botn)') at={edge+strobe-0.1n}
.meas tran gate_release find par('v(xdut.gp)-v(xdut.gn)') at={edge+strobe-0.1n}
.meas tran lagp_release find par('v(botp)-v(vshp)') at={edge+strobe-0.1n}
.meas tran lagn_release find par('v(botn)-v(vshn)') at={edge+strobe-0.1n}

* output while the gates are held, and the bootstrapped switches' gate drive
.meas tran out_hold_max max par('v(outp)-v(outn)') from={edge} to={edge+strobe-0.1n}
.meas tran out_hold_min min par('v(outp)-v(outn)') from={edge} to={edge+strobe-0.1n}
.meas tran hold_peak param='max(abs(out_hold_max), abs(out_hold_min))'
.meas tran bootp_max max par('v(xdut.bgp)-v(vshp)') from=4n to={edge+strobe-0.1n}
.meas tran bootn_max max par('v(xdut.bgn)-v(vshn)') from=4n to={edge+strobe-0.1n}
.meas tran boot_vgs_max param='max(bootp_max, bootn_max)'

* residue, held output and coupling factor
.meas tran plate_end find par('v(botp)-v(botn)') at={edge+sample_open-0.05n}
.meas tran gate_end find par('v(xdut.gp)-v(xdut.gn)') at={edge+sample_open-0.05n}
* the output at the next phase edge, where the converter's sampling pair opens; the settling runs
* keep the switch closed past it
.meas tran out_edge find par('v(outp)-v(outn)') at={edge+phase-0.05n}
.meas tran held_end find par('v(holdp)-v(holdn)') at={tstop-0.1n}
.meas tran residue_seen param='plate_release - plate_end'
.meas tran gain param='held_end/residue_seen'
.meas tran alpha param='(gate_end - gate_release)/(plate_end - plate_release)'

* settling, for runs whose sampling switch stays closed past the end
.meas tran out_t1 find par('v(outp)-v(outn)') at={edge+tap_close+2.5n}
.meas tran out_t2 find par('v(outp)-v(outn)') at={edge+tap_close+4.5n}
.meas tran out_final find par('v(outp)-v(outn)') at={tstop-0.1n}

* high-side stack of the positive side at the end of the run, drain-source over saturation
.meas tran outp_end find v(outp) at={tstop-0.1n}
.meas tran tail_vds find @n.xdut.xmtp.nsg13_lv_pmos[vds] at={tstop-0.1n}
.meas tran tail_vdss find @n.xdut.xmtp.nsg13_lv_pmos[vdss] at={tstop-0.1n}
.meas tran input_vds find @n.xdut.xmip.nsg13_lv_pmos[vds] at={tstop-0.1n}
.meas tran input_vdss find @n.xdut.xmip.nsg13_lv_pmos[vdss] at={tstop-0.1n}
.meas tran cascode_vds find @n.xdut.xmcp.nsg13_lv_pmos[vds] at={tstop-0.1n}
.meas tran cascode_vdss find @n.xdut.xmcp.nsg13_lv_pmos[vdss] at={tstop-0.1n}

* supplies
.meas tran idda_avg avg i(vdda) from=3.6n to={tstop}
.meas tran iddd_avg avg i(vddd) from=3.6n to={tstop}
.meas tran idda param='idda_avg'
.meas tran iddd param='iddd_avg'
.end
