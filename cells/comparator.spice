* comparator
.subckt comparator INP INN REFP REFN CLK OUTP OUTN VDDA VSS

* tail bias
* Each comparator makes its own bias, since the port list has no bias input.
* About 4 uA here, 12 uA in the tail and 1 uA a bleed at tt, all static.
XRB VB VSS VSS rppd w=0.5u l=300u b=0
XMB VB VB VDDA VDDA sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMT TAIL VB VDDA VDDA sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 1:3, low Vdsat for comparator 7 at 1.08 V
XCT TAIL VDDA cap_cmim w=6u l=6u  $ holds the tail against the latch kick coming back through the drains
CTB VDDA VSS 4f  $ bottom plate on VDDA

* input and reference pairs
* The pairs run all the time into static loads, so the tail and the drains
* never step at the strobe and the S/H output sees no kick. PMOS because their
* Avt is 2.2 mV um against 3.9 for NMOS. At the outer thresholds only one device
* a pair conducts, so each device gets 9.6 um2.
XMIP PA INP TAIL VDDA sg13_lv_pmos w=16u l=0.6u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMRN PA REFN TAIL VDDA sg13_lv_pmos w=16u l=0.6u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMIN QA INN TAIL VDDA sg13_lv_pmos w=16u l=0.6u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMRP QA REFP TAIL VDDA sg13_lv_pmos w=16u l=0.6u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* preamp loads
* Diodes with a cross-coupled pair of half their strength beside them, for a
* gain near 4.5, which the latch offset needs. L = 2u keeps their mismatch,
* referred to the input, near 1 mV. A small bleed keeps the idle side off
* ground, and the plate capacitors soak up the latch kick.
XMDP PA PA VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDQ QA QA VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMXP PA QA VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMXQ QA PA VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBP PA VB VDDA VDDA sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBQ QA VB VDDA VDDA sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCPA PA VSS cap_cmim w=4u l=4u  $ bottom plate on VSS
XCQA QA VSS cap_cmim w=4u l=4u

* strobe inverter
XMCP CLKB CLK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMCN CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* latch input pair
* Crossed, because more current in PA raises PA and so starves the device it
* drives. Kept small so that its gate charge stays off PA and QA; its mismatch
* is divided by the preamplifier gain.
XMLT LTAIL CLKB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLIP P QA LTAIL VDDA sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLIQ Q PA LTAIL VDDA sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* regenerative latch
XMLP1 X Y P VDDA sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLP2 Y X Q VDDA sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLN1 X Y VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLN2 Y X VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reset to ground while CLK is low
XMSP P CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSQ Q CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSX X CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSY Y CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output stage
* Each output rises only while the other latch side is still low, so the common-mode
* rise of X and Y near a tie never shows as both outputs high.
XMBXP XB X VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMBXN XB X VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMBYP YB Y VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMBYN YB Y VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMOP1 OPM YB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMOP2 OUTP X OPM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMOP3 OUTP YB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMOP4 OUTP X VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMON1 ONM XB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMON2 OUTN Y ONM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMON3 OUTN XB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMON4 OUTN Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* wire estimates
CWPA PA VSS 2f
CWQA QA VSS 2f
CWX X VSS 1f
CWY Y VSS 1f
CWT TAIL VSS 2f
.ends comparator
