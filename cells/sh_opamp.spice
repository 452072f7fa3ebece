* Sample-and-hold op-amp: two-stage Miller, fully differential, cascoded first stage
.subckt sh_opamp INP INN OUTP OUTN VCM IBN VDDA VSS

* Bias
* 10 uA into each diode; vbp feeds the output stage and the cascode biases, vbt the tail
XMNB IBN IBN VSS VSS sg13_lv_nmos w=1.7u l=1u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u
XMNP vbp IBN VSS VSS sg13_lv_nmos w=1.7u l=1u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u
XMPB vbp vbp VDDA VDDA sg13_lv_pmos w=5.9u l=0.5u ng=1 ad=2.006p as=2.006p pd=12.48u ps=12.48u
XMNT vbt IBN VSS VSS sg13_lv_nmos w=2.125u l=1u ng=1 ad=0.723p as=0.723p pd=4.93u ps=4.93u
XMPBT vbt vbt VDDA VDDA sg13_lv_pmos w=31.25u l=1u ng=2 ad=5.312p as=10.625p pd=31.93u ps=63.86u
XMPR vbn2 vbp VDDA VDDA sg13_lv_pmos w=3.125u l=0.5u ng=1 ad=1.062p as=1.062p pd=6.93u ps=6.93u
XMNR vbn2 vbn2 VSS VSS sg13_lv_nmos w=5u l=3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* Cascode gates
* XMNV runs at about ten times the load density, so vcn leaves about 0.15 V across the load
* devices. XMVF drops vcn to about 0.1 V for vcp, which splits what the tail leaves between the
* input devices and their cascodes at every corner (about 0.2 V each at fast, input hold).
XMPV vcn vbp VDDA VDDA sg13_lv_pmos w=3.125u l=0.5u ng=1 ad=1.062p as=1.062p pd=6.93u ps=6.93u
XMNV vcn vcn VSS VSS sg13_lv_nmos w=0.55u l=0.5u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XMVF VDDA vcn vcp VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMVS vcp vbn2 VSS VSS sg13_lv_nmos w=5u l=3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* Input stage
* 16x XMPBT. L = 1 um keeps the tail out of its linear region with 0.2 V across it, in the
* residue hold at slow.
XMPT tail vbt VDDA VDDA sg13_lv_pmos w=500u l=1u ng=40 ad=85p as=89.25p pd=513.6u ps=539.28u
* Weak inversion for gm; the drain can sit no higher than the gate plus |Vth|, which sets the
* whole stack below.
XM1 d1 INP tail tail sg13_lv_pmos w=72u l=0.3u ng=12 ad=12.24p as=14.28p pd=76.08u ps=88.76u
XM2 d2 INN tail tail sg13_lv_pmos w=72u l=0.3u ng=12 ad=12.24p as=14.28p pd=76.08u ps=88.76u
XMC1 x1 vcp d1 d1 sg13_lv_pmos w=120u l=0.3u ng=12 ad=20.4p as=23.8p pd=124.08u ps=144.76u
XMC2 x2 vcp d2 d2 sg13_lv_pmos w=120u l=0.3u ng=12 ad=20.4p as=23.8p pd=124.08u ps=144.76u
* The NMOS loads are cascoded for gain. On their own, at the 0.4 V of x, they reach a gm/gds of
* only about 25.
XMN1C x1 vcn s1 VSS sg13_lv_nmos w=112u l=0.7u ng=8 ad=19.04p as=23.8p pd=114.72u ps=143.4u
XMN2C x2 vcn s2 VSS sg13_lv_nmos w=112u l=0.7u ng=8 ad=19.04p as=23.8p pd=114.72u ps=143.4u
* Small fixed part, so the loads never run dry while the CMFB starts
XM3A s1 vbn2 VSS VSS sg13_lv_nmos w=5u l=3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM4A s2 vbn2 VSS VSS sg13_lv_nmos w=5u l=3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
* CMFB-controlled loads, low density for a low Vdsat
XM3B s1 vcmfb VSS VSS sg13_lv_nmos w=75u l=0.5u ng=8 ad=12.75p as=15.938p pd=77.72u ps=97.15u
XM4B s2 vcmfb VSS VSS sg13_lv_nmos w=75u l=0.5u ng=8 ad=12.75p as=15.938p pd=77.72u ps=97.15u

* Output stage
* 37x XMPB, about 400 uA a side at tt
XM5 OUTP x1 VSS VSS sg13_lv_nmos w=90u l=1u ng=10 ad=15.3p as=18.36p pd=93.4u ps=112.08u
XM6 OUTN x2 VSS VSS sg13_lv_nmos w=90u l=1u ng=10 ad=15.3p as=18.36p pd=93.4u ps=112.08u
XM7 OUTP vbp VDDA VDDA sg13_lv_pmos w=218.75u l=0.5u ng=35 ad=38.25p as=38.25p pd=237.24u ps=237.24u
XM8 OUTN vbp VDDA VDDA sg13_lv_pmos w=218.75u l=0.5u ng=35 ad=38.25p as=38.25p pd=237.24u ps=237.24u

* Miller compensation
* 1.1 pF and about 0.9 kOhm a side. A larger RZ lengthens the settling tail at slow.
XRZ1 x1 zp VSS rppd w=2e-6 l=7e-6 b=0
XRZ2 x2 zn VSS rppd w=2e-6 l=7e-6 b=0
XCC1 zp OUTP cap_cmim w=27e-6 l=27e-6
XCC2 zn OUTN cap_cmim w=27e-6 l=27e-6
* Bottom plates, estimate (3 %)
CPC1 OUTP VSS 33f
CPC2 OUTN VSS 33f

* Common-mode sense
* 37 kOhm a side loads each output less than the output devices do. 150 fF keeps the sense flat
* against the error amplifier's gate.
XRS1 OUTP cms VSS rppd w=0.5e-6 l=72e-6 b=0
XRS2 OUTN cms VSS rppd w=0.5e-6 l=72e-6 b=0
XCS1 cms OUTP cap_cmim w=10e-6 l=10e-6
XCS2 cms OUTN cap_cmim w=10e-6 l=10e-6
* Bottom plates, estimate (3 %)
CPS1 OUTP VSS 5f
CPS2 OUTN VSS 5f

* Common-mode error amplifier
* NMOS pair, because gates at 0.6 V leave no room for a PMOS pair at 1.08 V. XMPC0 gives XMCA
* the same drain voltage as XMCB, to avoid a systematic offset.
XMCT ctail vbn2 VSS VSS sg13_lv_nmos w=51u l=3u ng=4 ad=8.67p as=13.005p pd=52.36u ps=78.54u
XMCA ca cms ctail VSS sg13_lv_nmos w=24u l=0.5u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u
XMCB cd VCM ctail VSS sg13_lv_nmos w=24u l=0.5u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u
XMPC0 ca ca VDDA VDDA sg13_lv_pmos w=12.5u l=0.5u ng=2 ad=2.125p as=4.25p pd=13.18u ps=26.36u
XMPC1 cd cd VDDA VDDA sg13_lv_pmos w=12.5u l=0.5u ng=2 ad=2.125p as=4.25p pd=13.18u ps=26.36u
XMPC2 vcmfb cd VDDA VDDA sg13_lv_pmos w=12.5u l=0.5u ng=2 ad=2.125p as=4.25p pd=13.18u ps=26.36u
* XMND and its cascode copy the loads at a third of their width, so the mirror is exact and
* each microamp of imbalance in the error pair is three at the loads. 1 uA there moves the output
* common mode by about 3 mV, which is why XMCT is sized to balance the pair at tt.
XMNDC vcmfb vcn sd VSS sg13_lv_nmos w=25u l=0.7u ng=2 ad=4.25p as=8.5p pd=25.68u ps=51.36u
XMND sd vcmfb VSS VSS sg13_lv_nmos w=25u l=0.5u ng=2 ad=4.25p as=8.5p pd=25.68u ps=51.36u
* Feedforward from the diode side around the two mirror poles; it lifts the CM margin by about
* 5 deg.
XCFF vcmfb ca cap_cmim w=14e-6 l=14e-6
CPFF ca VSS 9f

.ends sh_opamp
