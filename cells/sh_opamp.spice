* Sample-and-hold op-amp, two-stage Miller, fully differential
.subckt sh_opamp INP INN OUTP OUTN VCM IBN VDDA VSS cmbreak=0

* Bias
* 20 uA into each PMOS diode; vbp feeds the output stage, vbt the tail
XMNB IBN IBN VSS VSS sg13_lv_nmos w=1.7u l=1u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u
XMNP vbp IBN VSS VSS sg13_lv_nmos w=3.4u l=1u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
XMPB vbp vbp VDDA VDDA sg13_lv_pmos w=12.5u l=0.5u ng=2 ad=2.375p as=4.25p pd=13.26u ps=26.36u
XMNT vbt IBN VSS VSS sg13_lv_nmos w=3.4u l=1u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
* Tail diode at half the density of XMPB, so the tail's Vdsat stays near 0.13 V at the slow corner
XMPBT vbt vbt VDDA VDDA sg13_lv_pmos w=25u l=0.5u ng=4 ad=4.25p as=6.375p pd=26.36u ps=39.54u
XMPR vbn2 vbp VDDA VDDA sg13_lv_pmos w=6.25u l=0.5u ng=1 ad=2.125p as=2.125p pd=13.18u ps=13.18u
* Wide NMOS diode keeps Vdsat low for the CMFB tail, which sits only about 0.2 V above VSS
XMNR vbn2 vbn2 VSS VSS sg13_lv_nmos w=10u l=3u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u

* Input stage
* 160 uA tail (8x XMPBT); that slews Cc at about 0.1 V/ns a side
XMPT tail vbt VDDA VDDA sg13_lv_pmos w=200u l=0.5u ng=32 ad=34p as=36.12p pd=210.9u ps=224.1u
* gm/ID about 17 keeps Vsg near 0.5 V, so the tail stays saturated with a 0.4 V input at 1.08 V
XM1 d1 INP tail tail sg13_lv_pmos w=72u l=0.3u ng=12 ad=12.24p as=14.28p pd=76.08u ps=88.76u
XM2 d2 INN tail tail sg13_lv_pmos w=72u l=0.3u ng=12 ad=12.24p as=14.28p pd=76.08u ps=88.76u
* Cascodes with their gates on VSS keep the pair's Miller capacitance off the plates
XMC1 x1 VSS d1 d1 sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMC2 x2 VSS d2 d2 sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
* Loads: about 30 uA fixed and 60 uA from the CMFB a side. XM3B/XMND = 2.6 puts the
* error amplifier near balance at the typical corner
XM3A x1 vbn2 VSS VSS sg13_lv_nmos w=24u l=3u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u
XM4A x2 vbn2 VSS VSS sg13_lv_nmos w=24u l=3u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u
XM3B x1 vcmfb VSS VSS sg13_lv_nmos w=13u l=2u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u
XM4B x2 vcmfb VSS VSS sg13_lv_nmos w=13u l=2u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u

* Output stage
* 350 uA a side (17.5x XMPB), gm about 5 mS against about 2 pF of load and Cc
XM5 OUTP x1 VSS VSS sg13_lv_nmos w=108u l=1u ng=12 ad=18.36p as=21.42p pd=112.1u ps=130.8u
XM6 OUTN x2 VSS VSS sg13_lv_nmos w=108u l=1u ng=12 ad=18.36p as=21.42p pd=112.1u ps=130.8u
XM7 OUTP vbp VDDA VDDA sg13_lv_pmos w=218.75u l=0.5u ng=35 ad=38.25p as=38.25p pd=237.2u ps=237.2u
XM8 OUTN vbp VDDA VDDA sg13_lv_pmos w=218.75u l=0.5u ng=35 ad=38.25p as=38.25p pd=237.2u ps=237.2u

* Miller compensation
* 0.85 pF a side; RZ (about 0.8 kOhm) moves the zero onto the output pole, for 60 deg at fast
XRZ1 x1 zp VSS rppd w=2e-6 l=6e-6 b=0
XRZ2 x2 zn VSS rppd w=2e-6 l=6e-6 b=0
XCC1 zp OUTP cap_cmim w=23.8e-6 l=23.8e-6
XCC2 zn OUTN cap_cmim w=23.8e-6 l=23.8e-6
* Miller cap bottom plates, estimate (3 %)
CPC1 OUTP VSS 26f
CPC2 OUTN VSS 26f

* Common-mode sense
XRS1 OUTP cms VSS rppd w=0.5e-6 l=385e-6 b=0
XRS2 OUTN cms VSS rppd w=0.5e-6 l=385e-6 b=0
XCS1 cms OUTP cap_cmim w=4.5e-6 l=4.5e-6
XCS2 cms OUTN cap_cmim w=4.5e-6 l=4.5e-6

* Common-mode error amplifier
* NMOS pair, because gates at 0.6 V leave no room for a PMOS pair at 1.08 V
XMCT ctail vbn2 VSS VSS sg13_lv_nmos w=40u l=3u ng=4 ad=6.8p as=10.2p pd=41.36u ps=62.04u
XMCA VDDA cms ctail VSS sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m={1-cmbreak+1e-6}
XMCB cd VCM ctail VSS sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMPC1 cd cd VDDA VDDA sg13_lv_pmos w=12.5u l=0.5u ng=2 ad=2.375p as=4.25p pd=13.26u ps=26.36u
XMPC2 vcmfb cd VDDA VDDA sg13_lv_pmos w=12.5u l=0.5u ng=2 ad=2.375p as=4.25p pd=13.26u ps=26.36u
XMND vcmfb vcmfb VSS VSS sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* Loop-gain hook
* With cmbreak=1 the error amplifier's gate moves from cms to cmg, which the testbench drives,
* and a replica input stage keeps the load on cms. Switched-off devices keep m=1e-6, because
* m=0 leaves their internal nodes singular. XTG ties cmg to cms in normal operation.
XMCAG VDDA cmg ctail VSS sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m={cmbreak+1e-6}
XMCAR VDDA cms ctailr VSS sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m={cmbreak+1e-6}
XMCBR cdr VCM ctailr VSS sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m={cmbreak+1e-6}
XMCTR ctailr vbn2 VSS VSS sg13_lv_nmos w=40u l=3u ng=4 ad=6.8p as=10.2p pd=41.36u ps=62.04u m={cmbreak+1e-6}
XMPCR cdr cdr VDDA VDDA sg13_lv_pmos w=12.5u l=0.5u ng=2 ad=2.125p as=4.25p pd=13.18u ps=26.36u m={cmbreak+1e-6}
XTG cmg VDDA cms VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m={1-cmbreak+1e-6}

.ends sh_opamp
