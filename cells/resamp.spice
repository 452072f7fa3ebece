* Residue amplifier: coupling capacitors, PMOS split-tail pair with switched degeneration, CMFB
.subckt resamp VSHP VSHN BOTP BOTN OUTP OUTN T4 T3 T2 T1 T0 SMP VCMR IBN VDDD VDDA VSS

* coupling capacitors, top plate on the gate
XCCP GP BOTP cap_cmim w=20u l=20u  $ 0.6 pF, the plan's limit; alpha about 0.84, kT/C 0.13 mV at the input
XCCN GN BOTN cap_cmim w=20u l=20u
CBPP BOTP VSS 18f  $ estimate: bottom plate to substrate
CBPN BOTN VSS 18f
CGWP GP VSS 4f  $ estimate: gate wire
CGWN GN VSS 4f

* switch drive
* The hold switches open first and the VSH switches two gates later, so the gate charge is
* fixed before the plates let go of VSH.
XMDA SMPB1 SMP VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDB SMPB1 SMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDC HOLD SMPB1 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDD HOLD SMPB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDE SMPB2 HOLD VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ long channel for about 0.1 ns of extra delay
XMDF SMPB2 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDG TRACK SMPB2 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDH TRACK SMPB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* gate hold to the input common mode
* The gates must forget the phase-edge VSH step before release, so the hold is strong and an
* equalising switch takes out the differential part of the step.
XMHP GP HOLD VGCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ about 0.3 ns into the gate node at tt
XMHN GN HOLD VGCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMEQ GP HOLD GN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* bottom plates track VSH
XMSNP BOTP TRACK VSHP VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ about 1 kOhm over 0.35 V to 0.85 V at 1.08 V
XMSPP BOTP SMPB2 VSHP VDDA sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMSNN BOTN TRACK VSHN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSPN BOTN SMPB2 VSHN VDDA sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* bias from IBN
XMB0 IBN IBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 10 uA diode, L as the loads
XMB1 PBIAS IBN VSS VSS sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMB2 PBIAS PBIAS VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2 ad=2.55p as=2.55p pd=16.02u ps=16.02u  $ 20 uA at the tail density

* gate and cascode bias from a one-twentieth replica of tail, input device and cascode
XRRH VDDA VSR VSS rppd w=0.5u l=14.2u b=0  $ 7.5k at 20 uA, so the tails keep 0.15 V
XMR1 VGCM VGCM VSR VSR sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ input device at its own current density
XRRC VGCM VCAS VSS rppd w=0.5u l=17.2u b=0  $ 9k: 0.18 V across each input device, which keeps it saturated at slow
XMR2 VCAS IBN VSS VSS sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XCGM VGCM VSS cap_cmim w=11.5u l=11.5u  $ 0.2 pF, holds VGCM against the hold-switch kick

* split tails
XMTP SP PBIAS VDDA VDDA sg13_lv_pmos w=180u l=0.5u ng=18 ad=32.1p as=32.1p pd=195.4u ps=195.4u  $ about 390 uA
XMTN SN PBIAS VDDA VDDA sg13_lv_pmos w=180u l=0.5u ng=18 ad=32.1p as=32.1p pd=195.4u ps=195.4u

* input pair and cascodes, wells on their own sources
XMIP DP GP SP SP sg13_lv_pmos w=80u l=0.13u ng=8 ad=15.3p as=15.3p pd=93.06u ps=93.06u  $ 5 uA/um; wider costs more in alpha than it gains in gm
XMIN DN GN SN SN sg13_lv_pmos w=80u l=0.13u ng=8 ad=15.3p as=15.3p pd=93.06u ps=93.06u
XMCP OUTP VCAS DP DP sg13_lv_pmos w=80u l=0.13u ng=8 ad=15.3p as=15.3p pd=93.06u ps=93.06u  $ keeps the output swing off the gate
XMCN OUTN VCAS DN DN sg13_lv_pmos w=80u l=0.13u ng=8 ad=15.3p as=15.3p pd=93.06u ps=93.06u

* degeneration
XRS SP SN VSS rppd w=2u l=2.8u b=0  $ about 400 Ohm

* trim: bit k adds 2^k units of conductance across the degeneration
* Each branch is a series string of equal units with its switch in the middle, and the
* switch width scales with the bit, so the branch ratios hold the switch resistance too.
* A unit of 1.02k gives 0.3 % a code on average. Because 1/gm of a side is about as large as
* half the degeneration, the step falls from about 0.37 % at code 0 to 0.24 % at code 31.
XMV0 T0B T0 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW0 T0B T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR0P0 SP TR0P0 VSS rppd w=0.5u l=1.7u b=0
XR0P1 TR0P0 TR0P1 VSS rppd w=0.5u l=1.7u b=0
XR0P2 TR0P1 TR0P2 VSS rppd w=0.5u l=1.7u b=0
XR0P3 TR0P2 TR0P3 VSS rppd w=0.5u l=1.7u b=0
XR0P4 TR0P3 TR0P4 VSS rppd w=0.5u l=1.7u b=0
XR0P5 TR0P4 TR0P5 VSS rppd w=0.5u l=1.7u b=0
XR0P6 TR0P5 TR0P6 VSS rppd w=0.5u l=1.7u b=0
XR0P7 TR0P6 TR0P7 VSS rppd w=0.5u l=1.7u b=0
XR0P8 TR0P7 TR0P8 VSS rppd w=0.5u l=1.7u b=0
XR0P9 TR0P8 TR0P9 VSS rppd w=0.5u l=1.7u b=0
XR0P10 TR0P9 TR0P10 VSS rppd w=0.5u l=1.7u b=0
XR0P11 TR0P10 TR0P11 VSS rppd w=0.5u l=1.7u b=0
XR0P12 TR0P11 TR0P12 VSS rppd w=0.5u l=1.7u b=0
XR0P13 TR0P12 TR0P13 VSS rppd w=0.5u l=1.7u b=0
XR0P14 TR0P13 TR0P14 VSS rppd w=0.5u l=1.7u b=0
XR0P15 TR0P14 TR0P VSS rppd w=0.5u l=1.7u b=0
XR0N0 SN TR0N0 VSS rppd w=0.5u l=1.7u b=0
XR0N1 TR0N0 TR0N1 VSS rppd w=0.5u l=1.7u b=0
XR0N2 TR0N1 TR0N2 VSS rppd w=0.5u l=1.7u b=0
XR0N3 TR0N2 TR0N3 VSS rppd w=0.5u l=1.7u b=0
XR0N4 TR0N3 TR0N4 VSS rppd w=0.5u l=1.7u b=0
XR0N5 TR0N4 TR0N5 VSS rppd w=0.5u l=1.7u b=0
XR0N6 TR0N5 TR0N6 VSS rppd w=0.5u l=1.7u b=0
XR0N7 TR0N6 TR0N7 VSS rppd w=0.5u l=1.7u b=0
XR0N8 TR0N7 TR0N8 VSS rppd w=0.5u l=1.7u b=0
XR0N9 TR0N8 TR0N9 VSS rppd w=0.5u l=1.7u b=0
XR0N10 TR0N9 TR0N10 VSS rppd w=0.5u l=1.7u b=0
XR0N11 TR0N10 TR0N11 VSS rppd w=0.5u l=1.7u b=0
XR0N12 TR0N11 TR0N12 VSS rppd w=0.5u l=1.7u b=0
XR0N13 TR0N12 TR0N13 VSS rppd w=0.5u l=1.7u b=0
XR0N14 TR0N13 TR0N14 VSS rppd w=0.5u l=1.7u b=0
XR0N15 TR0N14 TR0N VSS rppd w=0.5u l=1.7u b=0
XMTS0 TR0P T0B TR0N VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMV1 T1B T1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW1 T1B T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR1P0 SP TR1P0 VSS rppd w=0.5u l=1.7u b=0
XR1P1 TR1P0 TR1P1 VSS rppd w=0.5u l=1.7u b=0
XR1P2 TR1P1 TR1P2 VSS rppd w=0.5u l=1.7u b=0
XR1P3 TR1P2 TR1P3 VSS rppd w=0.5u l=1.7u b=0
XR1P4 TR1P3 TR1P4 VSS rppd w=0.5u l=1.7u b=0
XR1P5 TR1P4 TR1P5 VSS rppd w=0.5u l=1.7u b=0
XR1P6 TR1P5 TR1P6 VSS rppd w=0.5u l=1.7u b=0
XR1P7 TR1P6 TR1P VSS rppd w=0.5u l=1.7u b=0
XR1N0 SN TR1N0 VSS rppd w=0.5u l=1.7u b=0
XR1N1 TR1N0 TR1N1 VSS rppd w=0.5u l=1.7u b=0
XR1N2 TR1N1 TR1N2 VSS rppd w=0.5u l=1.7u b=0
XR1N3 TR1N2 TR1N3 VSS rppd w=0.5u l=1.7u b=0
XR1N4 TR1N3 TR1N4 VSS rppd w=0.5u l=1.7u b=0
XR1N5 TR1N4 TR1N5 VSS rppd w=0.5u l=1.7u b=0
XR1N6 TR1N5 TR1N6 VSS rppd w=0.5u l=1.7u b=0
XR1N7 TR1N6 TR1N VSS rppd w=0.5u l=1.7u b=0
XMTS1 TR1P T1B TR1N VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMV2 T2B T2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW2 T2B T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR2P0 SP TR2P0 VSS rppd w=0.5u l=1.7u b=0
XR2P1 TR2P0 TR2P1 VSS rppd w=0.5u l=1.7u b=0
XR2P2 TR2P1 TR2P2 VSS rppd w=0.5u l=1.7u b=0
XR2P3 TR2P2 TR2P VSS rppd w=0.5u l=1.7u b=0
XR2N0 SN TR2N0 VSS rppd w=0.5u l=1.7u b=0
XR2N1 TR2N0 TR2N1 VSS rppd w=0.5u l=1.7u b=0
XR2N2 TR2N1 TR2N2 VSS rppd w=0.5u l=1.7u b=0
XR2N3 TR2N2 TR2N VSS rppd w=0.5u l=1.7u b=0
XMTS2 TR2P T2B TR2N VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMV3 T3B T3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW3 T3B T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR3P0 SP TR3P0 VSS rppd w=0.5u l=1.7u b=0
XR3P1 TR3P0 TR3P VSS rppd w=0.5u l=1.7u b=0
XR3N0 SN TR3N0 VSS rppd w=0.5u l=1.7u b=0
XR3N1 TR3N0 TR3N VSS rppd w=0.5u l=1.7u b=0
XMTS3 TR3P T3B TR3N VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMV4 T4B T4 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMW4 T4B T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR4P0 SP TR4P VSS rppd w=0.5u l=1.7u b=0
XR4N0 SN TR4N VSS rppd w=0.5u l=1.7u b=0
XMTS4 TR4P T4B TR4N VDDA sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u

* loads
XMLP OUTP IBN VSS VSS sg13_lv_nmos w=90u l=2u ng=10 ad=16.3p as=16.3p pd=100.5u ps=100.5u  $ about 280 uA fixed, long for output resistance
XMKP OUTP NCTL VSS VSS sg13_lv_nmos w=10u l=0.5u ng=5 ad=2.04p as=2.04p pd=14.4u ps=14.4u  $ five fingers of the NCTL diode, about 110 uA under CMFB control; short, so NCTL stays a fast node
XMLN OUTN IBN VSS VSS sg13_lv_nmos w=90u l=2u ng=10 ad=16.3p as=16.3p pd=100.5u ps=100.5u
XMKN OUTN NCTL VSS VSS sg13_lv_nmos w=10u l=0.5u ng=5 ad=2.04p as=2.04p pd=14.4u ps=14.4u
XRDP OUTP OCM VSS rppd w=1u l=36u b=0  $ half load; the load devices' ro carries about half of the output conductance
XRDN OUTN OCM VSS rppd w=1u l=36u b=0

* CMFB: OCM against VCMR, about 50 uA
XMF0 FT IBN VSS VSS sg13_lv_nmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMF1 FA OCM FT VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.7u ps=26.7u  $ weak inversion, leaves the tail 0.15 V at slow
XMF2 FB VCMR FT VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.7u ps=26.7u
XMF3 FA FA VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMF4 FB FB VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMF5 NCTL FA VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMF6 NCTL NCTL VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends resamp
