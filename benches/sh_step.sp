S/H settling: park, -0.5 V input hold, then a 1 V step into a +0.5 V residue hold

* Phases: P0 0-25 ns (A samples VIN, B parks), P1 25-50 ns (A holds, B samples RES), P2 50-110 ns (B holds)
.param tp1=25n tp2=50n tend=110n
.param edge=100p early=150p late=400p

* Supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibn 0 ibn 10u
vcmi_src vcmi_s 0 0.3
rcmi vcmi_s vcmi 5k
ccmi vcmi 0 2p
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 700

* Input -0.5 V and residue +0.5 V, differential
vinp_src vinp_s 0 0.35
rinp vinp_s vinp 50
vinn_src vinn_s 0 0.85
rinn vinn_s vinn 50
vresp_src resp_s 0 0.75
rresp resp_s resp 2k
vresn_src resn_s 0 0.25
rresn resn_s resn 2k

* Controls
* B_SE starts high together with B_H, so the operating point has a DC path to the op-amp inputs
* and pair B starts with no differential charge, as after its P3 reset. B_SE opens 2 ns into the
* park. B_RST stays low, because with B_H also high it would short the outputs to VCM.
va_sv a_sv_s 0 pulse({vddd} 0 {tp1} {edge} {edge} 1 2)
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
xop opip opin vshp vshn vcm ibn vdda 0 sh_opamp

* Loads: resamp coupling capacitors through their switches, comparators and wire
vgate gate_s 0 0.45
rgate_p gate_s gatep 500
rgate_n gate_s gaten 500
xswp1 vshp vddd ccp 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xswp2 vshp 0 ccp vddd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xswn1 vshn vddd ccn 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xswn2 vshn 0 ccn vddd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xccp gatep ccp cap_cmim w=19.15e-6 l=19.15e-6
xccn gaten ccn cap_cmim w=19.15e-6 l=19.15e-6
cbpp ccp 0 16f
cbpn ccn 0 16f
* 14 comparator inputs at 45 fF each, and 50 fF of wire
clp vshp 0 680f
cln vshn 0 680f

.save v(vshp) v(vshn) v(vdda) v(xop.tail) i(vdda) @n.xop.xmpt.nsg13_lv_pmos[vdss]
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
* Common mode from 12 ns after each phase edge to the latest strobe
meas tran cm_p1_max max cm_mv from=37n to=40.5n
meas tran cm_p1_min min cm_mv from=37n to=40.5n
meas tran cm_p2_max max cm_mv from=62n to=65.5n
meas tran cm_p2_min min cm_mv from=62n to=65.5n
meas tran tail_p0 find tail_margin at=24n
meas tran tail_hold find tail_margin at=64n
meas tran idd_park avg i(vdda) from=20n to=24n
let p1_error_mv = 1000*abs(p1_at14 - p1_final)
let p2_error_mv = 1000*abs(p2_at14 - p2_final)
let settle_error_mv = max(p1_error_mv, p2_error_mv)
let tail_margin_p0_mv = 1000*tail_p0
let tail_margin_hold_mv = 1000*tail_hold
let cm_error_mv = max(max(abs(cm_p1_max), abs(cm_p1_min)), max(abs(cm_p2_max), abs(cm_p2_min)))
let opamp_ua = -1e6*idd_park
let opamp_mw = -1e3*idd_park*v(vdda)[0]
let p1_final_v = p1_final
let p2_final_v = p2_final
print cm_p1_min cm_p1_max cm_p2_min cm_p2_max cm_error_mv p1_error_mv p2_error_mv settle_error_mv tail_margin_p0_mv tail_margin_hold_mv opamp_ua opamp_mw p1_final_v p2_final_v
.endc
.end
