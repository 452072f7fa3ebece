* comparator
.subckt comparator INP INN REFP REFN CLK OUTP OUTN VDDA VSS

* tail and cascode bias
* Each comparator makes its own bias, since the port list has no bias input.
* About 2 uA here and 20 uA in the tail at tt, all static. The tap a quarter up
* the bias resistor (0.12 V to 0.23 V) biases the cascodes. The reference runs
* at a tenth of the tail to keep the comparator under 50 uW at fast.
XRB VB VCAS VSS rppd w=0.5u l=450u b=0
XRB2 VCAS VSS VSS rppd w=0.5u l=150u b=0
XMB VB VB VDDA VDDA sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMT TAIL VB VDDA VDDA sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 1:10, low Vdsat for comparator 7 at 1.08 V
XCT TAIL VDDA cap_cmim w=6u l=6u  $ holds the tail against the latch kick coming back through the drains
CTB VDDA VSS 4f  $ bottom plate on VDDA

* input and reference pairs
* The pairs run all the time into static loads, so the tail and the drains
* never step at the strobe and the S/H output sees no kick. PMOS because their
* Avt is 2.2 mV um against 3.9 for NMOS. At the outer thresholds only one device
* a pair conducts, so each device gets 9.6 um2.
XMIP DA INP TAIL VDDA sg13_lv_pmos w=16u l=0.6u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMRN DA REFN TAIL VDDA sg13_lv_pmos w=16u l=0.6u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMIN DB INN TAIL VDDA sg13_lv_pmos w=16u l=0.6u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMRP DB REFP TAIL VDDA sg13_lv_pmos w=16u l=0.6u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* cascodes
* The latch input pair kicks PA and QA by up to 0.2 V at the strobe. The cascodes keep
* that off the input and reference gates, so the fourteen comparators kick the ladder
* by 3.5 mV and VSH by 1.2 mV (common mode) at tt, where they gave 22 mV and 4.9 mV
* without. A side that carries the whole tail sits near 0.8 V and pushes its cascode
* into triode, so some kick remains there.
XMCA PA VCAS DA VDDA sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ narrow, their drains load PA and QA
XMCB QA VCAS DB VDDA sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* preamp loads
* rppd to ground, about 41 kOhm. The gain is the load drop over n Ut, and a
* resistor recovers linearly from a full-scale step, where a cross-coupled load
* held the idle side at ground for several ns. The output pole must stay near
* 1 ns at slow, because the preamplifier lags the settling S/H output and the
* lag carries the previous phase's input into the decision (2.2 ns gave 70 uV
* to 120 uV of memory). So we take more tail current rather than a longer load,
* and add no capacitor here.
XRLP PA VSS VSS rppd w=0.5u l=78u b=0
XRLQ QA VSS VSS rppd w=0.5u l=78u b=0

* strobe inverter
XMCP CLKB CLK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMCN CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* latch input pair
* Crossed, because more current in PA raises PA and so starves the device it
* drives. 4u so that P, Q, X and Y charge within about 0.4 ns at slow.
XMLT LTAIL CLKB VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMLIP P QA LTAIL VDDA sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMLIQ Q PA LTAIL VDDA sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* regenerative latch
XMLP1 X Y P VDDA sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLP2 Y X Q VDDA sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLN1 X Y VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLN2 Y X VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reset to ground while CLK is low
* LTAIL and the midpoints OPM and ONM of the output stacks are reset as well.
* Left floating they kept a level set by the last decision, which moved the next
* trip point by about 0.2 mV towards repeating it.
XMSL LTAIL CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSO OPM CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSN ONM CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSP P CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSQ Q CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSX X CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSY Y CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output stage
* Each output rises only while the other latch side is still low, so the common-mode
* rise of X and Y near a tie never shows as both outputs high. The inverters on X
* and Y switch near 0.5 V at slow, above the common-mode peak of X and Y.
XMBXP XB X VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMBXN XB X VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMBYP YB Y VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMBYN YB Y VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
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
