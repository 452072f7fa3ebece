S/H settling: park, -0.5 V input hold, then a 1 V step into a +0.5 V residue hold

* Phases: P0 0-25 ns (A samples VIN, B parks), P1 25-50 ns (A holds, B samples RES),
* P2 50-110 ns (B holds, A samples RES at mid-level)
.param tp1=25n tp2=50n tend=110n
.param edge=100p early=150p late=400p
.param vin_diff=-0.5 res_diff=0.5

* Supplies, bias and references
* The op-amp has its own supply source, so its current is read alone.
vdda vdda 0 {vdd}
vddop vddop 0 {vdd}
vddd vddd 0 {vddd}
xbias ibn ibr vcmi vdda 0 bias
xibr ibr ibr 0 0 sg13_lv_nmos w=1.7u l=1u ng=1 ad=0.58p as=0.58p pd=4.08u ps=4.08u
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 700

* Input -0.5 V and residue +0.5 V, differential
* resamp's outputs sit at 0.4 V. The residue moves to mid-level early in P2, after pair B has
* taken it, so pair A samples it there and the residue switch is seen at 0.15 V, 0.4 V and 0.65 V.
vinp_src vinp_s 0 {0.6 + vin_diff/2}
rinp vinp_s vinp 50
vinn_src vinn_s 0 {0.6 - vin_diff/2}
rinn vinn_s vinn 50
vresp_src resp_s 0 pwl(0 {0.4 + res_diff/2} {tp2+2n} {0.4 + res_diff/2} {tp2+2n+edge} 0.4)
rresp resp_s resp 2k
vresn_src resn_s 0 pwl(0 {0.4 - res_diff/2} {tp2+2n} {0.4 - res_diff/2} {tp2+2n+edge} 0.4)
rresn resn_s resn 2k

* Controls
* B_SE starts high together with B_H, so the operating point has a DC path to the op-amp inputs
* and pair B starts with no differential charge, as after its P3 reset. B_SE opens 2 ns into the
* park. B_RST stays low, because with B_H also high it would short the outputs to VCM. Pair B's
* hold switches start on at DC, where their bootstrap holds no charge, so they are not boosted
* in the park. Every other bootstrapped switch, and pair B's in P2, starts from its charged off
* state, which is why A_SV rises 0.5 ns into the run.
va_sv a_sv_s 0 pulse(0 {vddd} 0.5n {edge} {edge} {tp1-0.5n-edge} 1)
va_se1 a_se_s a_se_m pulse({vddd} 0 {tp1-early} {edge} {edge} 1 2)
va_se2 a_se_m 0 pulse(0 {vddd} {tp2+late} {edge} {edge} 1 2)
va_h a_h_s 0 pulse(0 {vddd} {tp1+late} {edge} {edge} {tp2-tp1-late-edge} 1)
va_sr a_sr_s 0 pulse(0 {vddd} {tp2+late} {edge} {edge} 1 2)
vb_h1 b_h_s b_h_m pulse({vddd} 0 {tp1} {edge} {edge} 1 2)
vb_h2 b_h_m 0 pulse(0 {vddd} {tp2+late} {edge} {edge} 1 2)
vb_se1 b_se_s b_se_m pulse({vddd} 0 {2n-early} {edge} {edge} 1 2)
vb_se2 b_se_m 0 pulse(0 {vddd} {tp1+late} {edge} {edge} {tp2-early-tp1-late-edge} 1)
vb_sr b_sr_s 0 pulse(0 {vddd} {tp1+late} {edge} {edge} {tp2-tp1-late-edge} 1)
vb_rst b_rst_s 0 0
ra_sv a_sv_s a_sv 100
ra_se a_se_s a_se 100
ra_h a_h_s a_h 100
ra_sr a_sr_s a_sr 100
rb_h b_h_s b_h 100
rb_se b_se_s b_se 100
rb_sr b_sr_s b_sr 100
rb_rst b_rst_s b_rst 100

* Sample-and-hold
xcaps vinp vinn resp resn opip opin vshp vshn vcmi vcm a_se a_sv a_sr a_h b_se b_sr b_h b_rst vddd 0 sh_caps
xop opip opin vshp vshn vcm ibn vddop 0 sh_opamp

* Loads: resamp coupling capacitors, comparators and wire
* 400 Ohm stands for resamp's bootstrapped tracking switch (at most 0.5 kOhm), 500 Ohm for its
* gate hold, and 100 fF for its input gate.
vgate gate_s 0 0.45
rgate_p gate_s gatep 500
rgate_n gate_s gaten 500
cgate_p gatep 0 100f
cgate_n gaten 0 100f
rtrack_p vshp ccp 400
rtrack_n vshn ccn 400
xccp gatep ccp cap_cmim w=20e-6 l=20e-6
xccn gaten ccn cap_cmim w=20e-6 l=20e-6
cbpp ccp 0 18f
cbpn ccn 0 18f
* 14 comparator inputs at 45 fF each, and 50 fF of wire
clp vshp 0 680f
cln vshn 0 680f

.save v(vshp) v(vshn) v(vdda) v(xop.tail) i(vddop) @n.xop.xmpt.nsg13_lv_pmos[vdss]
.save v(xcaps.alp) v(xcaps.aln) v(resp) v(xcaps.gbrp) v(vinp_s) v(vinn_s) v(resp_s) v(resn_s)
.save @n.xcaps.xsbrp.nsg13_lv_nmos[gds] @n.xcaps.xsbrn.nsg13_lv_nmos[gds] @n.xcaps.xsarp.nsg13_lv_nmos[gds]
.save @n.xcaps.xsebp.nsg13_lv_nmos[gds] @n.xcaps.xsebn.nsg13_lv_nmos[gds] @n.xcaps.xseap.nsg13_lv_nmos[gds]
.save @n.xcaps.xsavp.nsg13_lv_nmos[gds] @n.xcaps.xsavn.nsg13_lv_nmos[gds]
.tran 20p 110n 0 20p

.control
run
let vsh = v(vshp) - v(vshn)
let cm_mv = 1000*((v(vshp) + v(vshn))/2 - 0.6)
let vsd_tail = v(vdda) - v(xop.tail)
let tail_margin = vsd_tail - @n.xop.xmpt.nsg13_lv_pmos[vdss]

* P1 settles from the park to -0.5 V, final value 20 ns into P1
meas tran p1_at14 find vsh at=39n
meas tran p1_final find vsh at=45n
* P2 is the 1 V step to +0.5 V, final value 60 ns into P2
meas tran p2_at14 find vsh at=64n
meas tran p2_final find vsh at=110n
let p1_error_mv = 1000*abs(p1_at14 - p1_final)
let p2_error_mv = 1000*abs(p2_at14 - p2_final)
let settle_error_mv = max(p1_error_mv, p2_error_mv)

* Held value against the input and the residue source
let vin_ideal = v(vinp_s) - v(vinn_s)
let res_ideal = v(resp_s) - v(resn_s)
meas tran p1_ideal find vin_ideal at=24n
meas tran p2_ideal find res_ideal at=49n
let p1_held_mv = 1000*(p1_final - p1_ideal)
let p2_held_mv = 1000*(p2_final - p2_ideal)
let held_error_mv = max(abs(p1_held_mv), abs(p2_held_mv))
let held_error_pct = max(abs(p1_held_mv/p1_ideal), abs(p2_held_mv/p2_ideal))/10

* Common mode from 12 ns after each phase edge to the latest strobe
meas tran cm_p1_max max cm_mv from=37n to=40.5n
meas tran cm_p1_min min cm_mv from=37n to=40.5n
meas tran cm_p2_max max cm_mv from=62n to=65.5n
meas tran cm_p2_min min cm_mv from=62n to=65.5n
let cm_error_mv = max(max(abs(cm_p1_max), abs(cm_p1_min)), max(abs(cm_p2_max), abs(cm_p2_min)))

* Tail headroom in the park and in the residue hold
meas tran tail_p0 find tail_margin at=24n
meas tran tail_hold find tail_margin at=64n
let tail_margin_p0_mv = 1000*tail_p0
let tail_margin_hold_mv = 1000*tail_hold

* Op-amp power in the park
meas tran iop_park avg i(vddop) from=20n to=24n
let opamp_ua = -1e6*iop_park
let opamp_mw = -1e3*iop_park*v(vdda)[0]

* Input switch: tracking error at the end of P0 and resistance at 0.35 V and 0.85 V
let vplate_a = v(xcaps.alp) - v(xcaps.aln)
meas tran track_end find vplate_a at=24.5n
let input_track_error_mv = 1000*abs(track_end - p1_ideal)
meas tran gin_p find @n.xcaps.xsavp.nsg13_lv_nmos[gds] at=24n
meas tran gin_n find @n.xcaps.xsavn.nsg13_lv_nmos[gds] at=24n
let input_switch_ohm = max(1/gin_p, 1/gin_n)

* Residue switch at 0.65 V and 0.15 V (pair B, end of P1) and 0.4 V (pair A, late in P2)
* The time constant takes 0.55 pF, the pair capacitor with its bottom plate at the wcs corner.
* The path adds the VCMI switch on the right plate, which the differential current also crosses.
meas tran gres_high find @n.xcaps.xsbrp.nsg13_lv_nmos[gds] at=49n
meas tran gres_low find @n.xcaps.xsbrn.nsg13_lv_nmos[gds] at=49n
meas tran gres_mid find @n.xcaps.xsarp.nsg13_lv_nmos[gds] at=100n
meas tran gse_b find @n.xcaps.xsebp.nsg13_lv_nmos[gds] at=49n
meas tran gse_a find @n.xcaps.xseap.nsg13_lv_nmos[gds] at=100n
let res_switch_ohm_low = 1/gres_low
let res_switch_ohm_mid = 1/gres_mid
let res_switch_ohm_high = 1/gres_high
let res_switch_ohm = max(max(res_switch_ohm_low, res_switch_ohm_mid), res_switch_ohm_high)
let res_tau_ns = 0.55e-3*res_switch_ohm
let res_path_tau_ns = 0.55e-3*max(res_switch_ohm + 1/gse_b, res_switch_ohm_mid + 1/gse_a)

* Bootstrapped gate: Vgs of the 0.75 V residue switch while it is on
let boot_vgs = v(xcaps.gbrp) - v(resp)
meas tran boot_vgs_v find boot_vgs at=49n

print cm_p1_min cm_p1_max cm_p2_min cm_p2_max cm_error_mv p1_error_mv p2_error_mv settle_error_mv
print p1_final p2_final p1_held_mv p2_held_mv held_error_mv held_error_pct
print tail_margin_p0_mv tail_margin_hold_mv opamp_ua opamp_mw
print input_track_error_mv input_switch_ohm res_switch_ohm_low res_switch_ohm_mid res_switch_ohm_high
print res_tau_ns res_path_tau_ns boot_vgs_v
.endc
.end
