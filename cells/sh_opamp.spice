* Sample-and-hold op-amp, two-stage Miller, fully differential
.subckt sh_opamp INP INN OUTP OUTN VCM IBN VDDA VSS

* Bias
* 20 uA into each PMOS diode; vbp feeds the output stage, vbt the tail
XMNB IBN IBN VSS VSS sg13_lv_nmos w=1.7u l=1u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u
XMNP vbp IBN VSS VSS sg13_lv_nmos w=3.4u l=1u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XMPB vbp vbp VDDA VDDA sg13_lv_pmos w=12.5u l=0.5u ng=2 ad=2.375p as=4.25p pd=13.26u ps=26.36u
XMNT vbt IBN VSS VSS sg13_lv_nmos w=3.4u l=1u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
* Tail diode at 2 um and low density. The long tail keeps its current, and so the output common
* mode, nearly the same at a 0.3 V and a 0.4 V input common mode
XMPBT vbt vbt VDDA VDDA sg13_lv_pmos w=125u l=2u ng=10 ad=23.75p as=27.5p pd=128.8u ps=154.4u
XMPR vbn2 vbp VDDA VDDA sg13_lv_pmos w=6.25u l=0.5u ng=1 ad=2.125p as=2.125p pd=13.18u ps=13.18u
* Wide NMOS diode keeps Vdsat low for the CMFB tail, which sits only about 0.2 V above VSS
XMNR vbn2 vbn2 VSS VSS sg13_lv_nmos w=10u l=3u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u

* Input stage
* 160 uA tail (8x XMPBT); that slews Cc at about 0.09 V/ns a side
XMPT tail vbt VDDA VDDA sg13_lv_pmos w=1000u l=2u ng=80 ad=190p as=193.8p pd=1030u ps=1056u
* gm/ID about 17 keeps Vsg near 0.5 V, so the tail stays saturated with a 0.4 V input at 1.08 V
XM1 d1 INP tail tail sg13_lv_pmos w=72u l=0.3u ng=12 ad=12.24p as=14.28p pd=76.08u ps=88.76u
XM2 d2 INN tail tail sg13_lv_pmos w=72u l=0.3u ng=12 ad=12.24p as=14.28p pd=76.08u ps=88.76u
* Cascodes with their gates on VSS keep the pair's Miller capacitance off the plates
XMC1 x1 VSS d1 d1 sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMC2 x2 VSS d2 d2 sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
* Loads: 5 uA fixed and 75 uA from the CMFB a side
* Most of the load current goes through XM3B, because the CMFB transconductance and so its
* residual error scale with that current. XM3B/XMND (about 1.7 at these lengths) sets the
* balance, and 0.05 um of XM3B moves the output common mode by about 1.2 mV.
XM3A x1 vbn2 VSS VSS sg13_lv_nmos w=5u l=3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM4A x2 vbn2 VSS VSS sg13_lv_nmos w=5u l=3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM3B x1 vcmfb VSS VSS sg13_lv_nmos w=6.95u l=1u ng=1 ad=2.363p as=2.363p pd=14.58u ps=14.58u
XM4B x2 vcmfb VSS VSS sg13_lv_nmos w=6.95u l=1u ng=1 ad=2.363p as=2.363p pd=14.58u ps=14.58u

* Output stage
* 350 uA a side (17.5x XMPB), gm about 5 mS against about 2 pF of load and Cc
XM5 OUTP x1 VSS VSS sg13_lv_nmos w=108u l=1u ng=12 ad=18.36p as=21.42p pd=112.1u ps=130.8u
XM6 OUTN x2 VSS VSS sg13_lv_nmos w=108u l=1u ng=12 ad=18.36p as=21.42p pd=112.1u ps=130.8u
XM7 OUTP vbp VDDA VDDA sg13_lv_pmos w=218.75u l=0.5u ng=35 ad=38.25p as=38.25p pd=237.2u ps=237.2u
XM8 OUTN vbp VDDA VDDA sg13_lv_pmos w=218.75u l=0.5u ng=35 ad=38.25p as=38.25p pd=237.2u ps=237.2u

* Miller compensation
* 0.92 pF a side and RZ about 1 kOhm, for 60 deg at fast with 1.3 pF of load a side
XRZ1 x1 zp VSS rppd w=2e-6 l=8e-6 b=0
XRZ2 x2 zn VSS rppd w=2e-6 l=8e-6 b=0
XCC1 zp OUTP cap_cmim w=24.8e-6 l=24.8e-6
XCC2 zn OUTN cap_cmim w=24.8e-6 l=24.8e-6
* Miller cap bottom plates, estimate (3 %)
CPC1 OUTP VSS 28f
CPC2 OUTN VSS 28f

* Common-mode sense
* 25 kOhm and 150 fF a side. The capacitors are large against the error amplifier's gate,
* so the sense has no slow pole-zero pair near the loop bandwidth.
XRS1 OUTP cms VSS rppd w=0.5e-6 l=48e-6 b=0
XRS2 OUTN cms VSS rppd w=0.5e-6 l=48e-6 b=0
XCS1 cms OUTP cap_cmim w=10e-6 l=10e-6
XCS2 cms OUTN cap_cmim w=10e-6 l=10e-6

* Common-mode error amplifier
* NMOS pair, because gates at 0.6 V leave no room for a PMOS pair at 1.08 V. Wide, for
* gm/ID near 18 at 30 uA. XMPC0 gives XMCA the same drain voltage as XMCB, to avoid a
* systematic offset. XMND and XM3B at 1 um keep the vcmfb pole well above the loop bandwidth.
XMCT ctail vbn2 VSS VSS sg13_lv_nmos w=60u l=3u ng=4 ad=11.4p as=15.9p pd=61.52u ps=92.12u
XMCA ca cms ctail VSS sg13_lv_nmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
XMCB cd VCM ctail VSS sg13_lv_nmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
XMPC0 ca ca VDDA VDDA sg13_lv_pmos w=12.5u l=0.5u ng=2 ad=2.375p as=4.25p pd=13.26u ps=26.36u
XMPC1 cd cd VDDA VDDA sg13_lv_pmos w=12.5u l=0.5u ng=2 ad=2.375p as=4.25p pd=13.26u ps=26.36u
XMPC2 vcmfb cd VDDA VDDA sg13_lv_pmos w=12.5u l=0.5u ng=2 ad=2.375p as=4.25p pd=13.26u ps=26.36u
XMND vcmfb vcmfb VSS VSS sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends sh_opamp
