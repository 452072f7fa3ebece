* Residue amplifier: coupling capacitors, gate hold, bootstrapped plate switches, PMOS split-tail
* pair with switched degeneration, transconductance servo, NMOS loads and CMFB
.subckt resamp VSHP VSHN BOTP BOTN OUTP OUTN T4 T3 T2 T1 T0 SMP VCMR IBN VDDD VDDA VSS

* coupling capacitors, top plate on the gate
XCCP GP BOTP cap_cmim w=20u l=20u  $ 0.6 pF, the largest the S/H may drive; alpha about 0.80
XCCN GN BOTN cap_cmim w=20u l=20u

* switch drive
XMD1 SMPB SMP VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD2 SMPB SMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD3 HOLD SMPB VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMD4 HOLD SMPB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* delayed SMP and the bootstrap controls
* BOFF is high only while both SMP and its delayed copy are low, and BON only while both are
* high. The bottom plates of the bootstrap capacitors are therefore never grounded while a
* switch still connects them to VSH, which would kick the S/H output at the strobe.
XMD5 SMPX SMP VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ long channel: about 0.3 ns of delay
XMD6 SMPX SMP VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD7 SMPD SMPX VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD8 SMPD SMPX VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD9 BOFFX SMP VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMD10 BOFF SMPD BOFFX VDDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMD11 BOFF SMP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD12 BOFF SMPD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD13 BONB SMP VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD14 BONB SMPD VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD15 BONB SMP BONX VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD16 BONX SMPD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD17 BON BONB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD18 BON BONB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD19 BOFFB BOFF VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD20 BOFFB BOFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* gate hold
* The hold switches open at SMP's fall, a few tenths of a nanosecond before the plate
* switches, so the gate charge is fixed while the plates still follow VSH.
XMHP GP HOLD VGCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ VGCM is 0.33 V to 0.7 V, so Vgs stays above 0.6 V
XMHN GN HOLD VGCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMEQ GP HOLD GN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ takes out the differential part of the phase-edge step

* plate tracking switch P, bootstrapped
* While SMP is low the capacitor charges to VDDD. While SMP is high it sits between VSH and
* the switch gate, so Vgs stays near VDDD at every level and no oxide sees more than VDDD.
XBSP BOTP BGP VSHP VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ about 0.25 kOhm at every level at slow with the bootstrapped gate
XCBP BTP BBP cap_cmim w=14u l=14u  $ 0.3 pF keeps about 0.85 VDDD across the switch after charge sharing
XBAP BBP BOFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBBP BTP BGP VDDD BTP sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBCP BKP BOFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBKP BGP VDDD BKP VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ keeps the discharge device below VDDD
XBEP BGP BZP BTP BTP sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XBFP BBP BGP VSHP VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBGP BZP BGP BTP BTP sg13_lv_pmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ long, so XBJP wins the fight at BON's rise
XBHP BZP BGP BBP VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBJP BZP BON BBP VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ pulls BZP onto the floating bottom plate against XBGP and the wire
XBLP BKP VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ off-state leakage alone gives BG a DC path for the operating point
XBTP BOTP BOFFB VSHP VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ small helper that keeps the plate on VSH at the operating point
XBUP BOTP BOFF VSHP VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* plate tracking switch N, bootstrapped
XBSN BOTN BGN VSHN VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XCBN BTN BBN cap_cmim w=14u l=14u
XBAN BBN BOFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBBN BTN BGN VDDD BTN sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBCN BKN BOFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBKN BGN VDDD BKN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBEN BGN BZN BTN BTN sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XBFN BBN BGN VSHN VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBGN BZN BGN BTN BTN sg13_lv_pmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBHN BZN BGN BBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBJN BZN BON BBN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XBLN BKN VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XBTN BOTN BOFFB VSHN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBUN BOTN BOFF VSHN VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* transconductance servo
* A replica pair at the input pair's current density sees a gate offset of I*R across XRR and
* must deliver a current difference of 2*I, so its transconductance is held at 2/R whatever
* the device law is. PQ sets the tails of the pair and of every replica branch.
XMTQ SQ PQ VDDA VDDA sg13_lv_pmos w=10u l=0.3u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  $ two tail units for two input units, as the pair
XMQ1 DQ1 VGCM SQ SQ sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ one input unit (1/32 of a side) at the pair's density
XMQ2 DQ2 VG2 SQ SQ sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMQ1C N1 VCAS DQ1 DQ1 sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMQ2C EQ VCAS DQ2 DQ2 sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMN1 N1 N1 VSS VSS sg13_lv_nmos w=48u l=8u ng=1 ad=16.32p as=16.32p pd=96.68u ps=96.68u  $ long, so the 0.1 V between N1 and EQ costs little mirror error
XMN2 EQ N1 VSS VSS sg13_lv_nmos w=48u l=8u ng=1 ad=16.32p as=16.32p pd=96.68u ps=96.68u
XMPD PD PD VDDA VDDA sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMND PD NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPR XR PD VDDA VDDA sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPRC VG2 VCAS XR VDDA sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRR VG2 VGCM VSS rppd w=0.5u l=18u b=0  $ gate offset of about 30 mV at 3 uA
XMPS XS PD VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u  $ two units of XMPR: the difference current the servo must reach
XMPSC EQ VCAS XS VDDA sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMNE PQ EQ VSS VSS sg13_lv_nmos w=36u l=8u ng=1 ad=12.24p as=12.24p pd=72.68u ps=72.68u  $ sized so that EQ sits near N1
XMPQ PQ PQ VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCEQ EQ VSS cap_cmim w=72u l=72u  $ 7.8 pF; the loop still rings at 3.75 pF at fast
XCPQ PQ VDDA cap_cmim w=10u l=10u

* sink reference and start-up
XMTB NB PQ VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMNB NB NB VSS VSS sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMSU PQ IBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pulls the tails on while NB is low
XMSD IBN NB VSS VSS sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ sinks IBN's 10 uA once the bias runs

* gate and cascode bias
XRTC VDDA SC VSS rppd w=1.5u l=6u b=0  $ one tail drop, so SC sits where the pair's sources sit
XMRC DC VGCM SC SC sg13_lv_pmos w=7.5u l=0.13u ng=3 ad=1.8p as=1.8p pd=11.44u ps=11.44u  $ three units: a low VGCM impedance against the gates' common-mode kicks
XMRCC VGCM VCAS DC DC sg13_lv_pmos w=15u l=0.13u ng=6 ad=2.85p as=3.6p pd=17.28u ps=22.88u
XRC VGCM VCAS VSS rppd w=1.5u l=9u b=0  $ about 0.25 V across the input device
XMNC VCAS NB VSS VSS sg13_lv_nmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u
XCGM VGCM VSS cap_cmim w=14u l=14u  $ 0.3 pF against the hold-switch kick
XCCS VCAS VSS cap_cmim w=10u l=10u

* load bias
XMTE SE PQ VDDA VDDA sg13_lv_pmos w=5u l=0.3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMRE DE VGCM SE SE sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMREC NLD VCAS DE DE sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMLD NLD NLD VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ four of the load's 21 fingers: the fixed load is a sixth of the tail current

* bleed bias
XMTG SG PQ VDDA VDDA sg13_lv_pmos w=5u l=0.3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMRG DG VGCM SG SG sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMRGC NBL VCAS DG DG sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMGD NBL NBL VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ L as the bleed, which sits at 0.8 V

* split tails
XMTP SP PQ VDDA VDDA sg13_lv_pmos w=160u l=0.3u ng=32 ad=30.4p as=31.9p pd=172.2u ps=182.8u  $ 32 units; in triode at about 0.1 V, matched by the replicas' tail units
XMTN SN PQ VDDA VDDA sg13_lv_pmos w=160u l=0.3u ng=32 ad=30.4p as=31.9p pd=172.2u ps=182.8u

* bleed
* Three quarters of the tail current leave at the cascode source, so the cascodes and loads carry
* a quarter. Their saturation voltages stay low enough for the outputs' full swing at 1.08 V, and
* their output resistance high against the rppd load, which the gain must follow.
XMBLP DP NBL VSS VSS sg13_lv_nmos w=96u l=2u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u  $ 24 of the tail's 32 units
XMBLN DN NBL VSS VSS sg13_lv_nmos w=96u l=2u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u

* input pair and cascodes, wells on their own sources
XMIP DP GP SP SP sg13_lv_pmos w=80u l=0.13u ng=32 ad=15.2p as=15.95p pd=92.16u ps=97.76u  $ 32 units of 2.5u; alpha 0.8 limits the width
XMIN DN GN SN SN sg13_lv_pmos w=80u l=0.13u ng=32 ad=15.2p as=15.95p pd=92.16u ps=97.76u
XMCP OUTP VCAS DP DP sg13_lv_pmos w=180u l=0.13u ng=72 ad=34.2p as=34.95p pd=207.4u ps=213u  $ wide, for a low saturation voltage at 1.08 V; the gate sees little Miller effect
XMCN OUTN VCAS DN DN sg13_lv_pmos w=180u l=0.13u ng=72 ad=34.2p as=34.95p pd=207.4u ps=213u

* degeneration
XRS0 SP SN VSS rppd w=2u l=4.4u b=0  $ four in parallel, about 150 Ohm at code 0; sets the trim's reach
XRS1 SP SN VSS rppd w=2u l=4.4u b=0
XRS2 SP SN VSS rppd w=2u l=4.4u b=0
XRS3 SP SN VSS rppd w=2u l=4.4u b=0

* trim: bit k adds 2^k units of conductance across the degeneration
* Each branch has its switch in the middle, so the switch capacitance hangs off the resistors
* and not off the sources. The degeneration is only a small part of the input-side resistance,
* so equal conductance steps give gain steps that fall from about 0.6 % at code 0 to 0.2 % at 31.
XMV0 T0B T0 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW0 T0B T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR0N00 SN TR0N00 VSS rppd w=2u l=2.2u b=0
XR0N01 TR0N00 TR0N01 VSS rppd w=2u l=2.2u b=0
XR0N02 TR0N01 TR0N02 VSS rppd w=2u l=2.2u b=0
XR0N03 TR0N02 TR0N VSS rppd w=2u l=2.2u b=0
XR0P00 SP TR0P00 VSS rppd w=2u l=2.2u b=0
XR0P01 TR0P00 TR0P01 VSS rppd w=2u l=2.2u b=0
XR0P02 TR0P01 TR0P02 VSS rppd w=2u l=2.2u b=0
XR0P03 TR0P02 TR0P VSS rppd w=2u l=2.2u b=0
XMTS0 TR0P T0B TR0N VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ switch width scales with the bit, so every branch keeps its ratio
XMV1 T1B T1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW1 T1B T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR1N00 SN TR1N00 VSS rppd w=2u l=2.2u b=0
XR1N01 TR1N00 TR1N VSS rppd w=2u l=2.2u b=0
XR1P00 SP TR1P00 VSS rppd w=2u l=2.2u b=0
XR1P01 TR1P00 TR1P VSS rppd w=2u l=2.2u b=0
XMTS1 TR1P T1B TR1N VDDA sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMV2 T2B T2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW2 T2B T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR2N00 SN TR2N VSS rppd w=2u l=2.2u b=0
XR2P00 SP TR2P VSS rppd w=2u l=2.2u b=0
XMTS2 TR2P T2B TR2N VDDA sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XMV3 T3B T3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW3 T3B T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR3N00 SN TR3N VSS rppd w=2u l=2.2u b=0
XR3N10 SN TR3N VSS rppd w=2u l=2.2u b=0
XR3P00 SP TR3P VSS rppd w=2u l=2.2u b=0
XR3P10 SP TR3P VSS rppd w=2u l=2.2u b=0
XMTS3 TR3P T3B TR3N VDDA sg13_lv_pmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
XMV4 T4B T4 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW4 T4B T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR4N00 SN TR4N VSS rppd w=2u l=2.2u b=0
XR4N10 SN TR4N VSS rppd w=2u l=2.2u b=0
XR4N20 SN TR4N VSS rppd w=2u l=2.2u b=0
XR4N30 SN TR4N VSS rppd w=2u l=2.2u b=0
XR4P00 SP TR4P VSS rppd w=2u l=2.2u b=0
XR4P10 SP TR4P VSS rppd w=2u l=2.2u b=0
XR4P20 SP TR4P VSS rppd w=2u l=2.2u b=0
XR4P30 SP TR4P VSS rppd w=2u l=2.2u b=0
XMTS4 TR4P T4B TR4N VDDA sg13_lv_pmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u

* loads
XMLP OUTP NLD VSS VSS sg13_lv_nmos w=84u l=1u ng=21 ad=15.2p as=16.4p pd=92.2u ps=100.8u  $ wide, so it stays saturated with the output at 0.15 V
XMLN OUTN NLD VSS VSS sg13_lv_nmos w=84u l=1u ng=21 ad=15.2p as=16.4p pd=92.2u ps=100.8u
XMKP OUTP NCTL VSS VSS sg13_lv_nmos w=42u l=0.5u ng=14 ad=7.98p as=8.55p pd=47.32u ps=50.7u  $ the rest of the load current, under CMFB control; short, so NCTL stays fast
XMKN OUTN NCTL VSS VSS sg13_lv_nmos w=42u l=0.5u ng=14 ad=7.98p as=8.55p pd=47.32u ps=50.7u
XRDP OUTP OCM VSS rppd w=1u l=11.1u b=0  $ half of the differential load, about 2.9 kOhm; set on the extracted core
XRDN OUTN OCM VSS rppd w=1u l=11.1u b=0

* CMFB: OCM against VCMR
XMF0 FT NB VSS VSS sg13_lv_nmos w=32u l=2u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u
XMF1 FA OCM FT VSS sg13_lv_nmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u  $ weak inversion for the most gm per current
XMF2 FB VCMR FT VSS sg13_lv_nmos w=40u l=0.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XMF3 FA FA VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMF4 FB FB VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMF5 NCTL FA VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMF6 NCTL NCTL VSS VSS sg13_lv_nmos w=12u l=0.5u ng=4 ad=2.28p as=3.42p pd=13.52u ps=20.28u  $ fingers as the loads'; a wide diode keeps NCTL fast

* output common-mode shift
* Two unit currents into OCM hold the outputs about 0.1 V below VCMR, which gives the cascode
* the headroom that a positive output needs at 1.08 V. The units run at the pair's density, as
* the load bias does.
XMTH SH PQ VDDA VDDA sg13_lv_pmos w=10u l=0.3u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMRH DH VGCM SH SH sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMRHC OCM VCAS DH DH sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.55p pd=11.52u ps=15.16u
.ends resamp
