* comparator
.subckt comparator INP INN REFP REFN CLK OUTP OUTN VDDA VSS

* strobe inverter
XMCP CLKB CLK VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMCN CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* tail
XMT TAIL CLKB VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ pulls the tail near VDDA so each pair keeps 0.2 V Vsg at 0.803 V and 1.08 V

* input and reference pairs
* PMOS pairs because their Avt is 2.2 mV um against 3.9 for NMOS. At the outer
* thresholds only one device a pair conducts, so each device gets 9.6 um2 to hold
* the pairs' share near 3 mV. L stays at 0.6u because comparator 7 runs in weak
* inversion at slow and its decision time grows with L squared.
XMIP P INP TAIL VDDA sg13_lv_pmos w=16u l=0.6u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMRN P REFN TAIL VDDA sg13_lv_pmos w=16u l=0.6u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMIN Q INN TAIL VDDA sg13_lv_pmos w=16u l=0.6u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMRP Q REFP TAIL VDDA sg13_lv_pmos w=16u l=0.6u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* regenerative latch
* The NMOS pair sets most of the latch offset, so it gets 2 um2. A wider PMOS pair
* loads P and Q and cuts the gain ahead of the latch, so it stays small.
XMLP1 X Y P VDDA sg13_lv_pmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMLP2 Y X Q VDDA sg13_lv_pmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMLN1 X Y VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMLN2 Y X VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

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
.ends comparator
