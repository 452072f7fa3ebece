* clkgen: phase retiming, non-overlap, strobe delay and switch drivers
.subckt clkgen CLK RSTN NP0 NP1 NP2 NP3 S0 S1 S2 S3 EVEN ODD STB SMP VDDD VSS

* Clock in
XCB CK CLK VDDD VSS sg13g2_buf_4
XCI CKB CLK VDDD VSS sg13g2_inv_2

* Phase retiming
* The sequencer hands over the next phase a clock early, so every phase edge
* here is one flop delay after CLK whatever the sequencer's own delay.
XF0 P0 P0B CK NP0 RSTN VDDD VSS sg13g2_dfrbp_1
XF1 P1 CK NP1 RSTN VDDD VSS sg13g2_dfrbpq_1
XF2 P2 CK NP2 RSTN VDDD VSS sg13g2_dfrbpq_1
XF3 P3 CK NP3 RSTN VDDD VSS sg13g2_dfrbpq_1

* Short delays, 0.09 ns to 0.19 ns: sampling plates open after the VCMI plates
XS0 P0S P0 VDDD VSS sg13g2_dlygate4sd1_1
XS1 P1S P1 VDDD VSS sg13g2_dlygate4sd1_1
XS2 P2S P2 VDDD VSS sg13g2_dlygate4sd1_1
XS3 P3S P3 VDDD VSS sg13g2_dlygate4sd1_1

* Long delays, 0.6 ns to 0.9 ns: every switch closes after the others opened
XL0A P0M P0 VDDD VSS sg13g2_dlygate4sd3_1
XL0B P0L P0M VDDD VSS sg13g2_dlygate4sd3_1
XL1A P1M P1 VDDD VSS sg13g2_dlygate4sd3_1
XL1B P1L P1M VDDD VSS sg13g2_dlygate4sd3_1
XL2A P2M P2 VDDD VSS sg13g2_dlygate4sd3_1
XL2B P2L P2M VDDD VSS sg13g2_dlygate4sd3_1
XL3A P3M P3 VDDD VSS sg13g2_dlygate4sd3_1
XL3B P3L P3M VDDD VSS sg13g2_dlygate4sd3_1

* Sampling switches: close late, open after the short delay
XG0 S0B P0 P0S P0L VDDD VSS sg13g2_o21ai_1
XG1 S1B P1 P1S P1L VDDD VSS sg13g2_o21ai_1
XG2 S2B P2 P2S P2L VDDD VSS sg13g2_o21ai_1
XG3 S3B P3 P3S P3L VDDD VSS sg13g2_o21ai_1

* Hold and VCMI switches: close late, open at the edge
XGE EVENB P0 P0L P2 P2L VDDD VSS sg13g2_a22oi_1
XGO ODDB P1 P1L P3 P3L VDDD VSS sg13g2_a22oi_1

* Switch drivers
XD0 S0 S0B VDDD VSS sg13g2_inv_4
XD1 S1 S1B VDDD VSS sg13g2_inv_4
XD2 S2 S2B VDDD VSS sg13g2_inv_4
XD3 S3 S3B VDDD VSS sg13g2_inv_4
XDE EVEN EVENB VDDD VSS sg13g2_inv_8
XDO ODD ODDB VDDD VSS sg13g2_inv_8

* Decide and amplify enables, taken at the falling edge
* They change while the delayed clock is low, so the strobe cannot glitch.
XRA RA P1 P2 VDDD VSS sg13g2_or2_1
XFD DEC CKB P0B RSTN VDDD VSS sg13g2_dfrbpq_1
XFR RAN CKB RA RSTN VDDD VSS sg13g2_dfrbpq_1

* Strobe delay
* About 4 kOhm of rppd into 150 fF of MIM. The receiver has a strong PMOS and a weak
* long NMOS, so it trips near VDDD - |Vtp|. That is a larger fraction of the supply at
* fast than at slow, which takes out most of the RC's spread of about 1.5 between the
* passive corners and leaves the strobe within 14.5 ns to 15.4 ns of the phase edge.
XRD1 RCIN CK VDDD VSS sg13g2_inv_2
XRD RCIN RCOUT VSS rppd w=0.5u l=8u b=0
XCD RCOUT VSS cap_cmim w=10u l=10u
CPD RCOUT VSS 5f  $ estimated MIM bottom plate and wire
XRXP DL1 RCOUT VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XRXN DL1 RCOUT VSS VSS sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XRYP DLY DL1 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ trips early on the slow fall of DL1
XRYN DLY DL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Amplifier sample
* SMP falls with DLY and rises about 2 ns after DLY falls, so the taps have opened
* before the bottom plates go back to VSH.
XSL1 DLYA DLY VDDD VSS sg13g2_inv_1
XSR DLYA DLYR VSS rppd w=0.5u l=40u b=0
XSC DLYR VSS cap_cmim w=8u l=8u
XSL2 DLYL DLYR VDDD VSS sg13g2_inv_1
XSO DLYO DLY DLYL VDDD VSS sg13g2_or2_1
XSM SMPB DLYO RAN VDDD VSS sg13g2_and2_1
XSN SMP SMPB VDDD VSS sg13g2_inv_4

* Strobe
* A second RC with the same receiver holds the strobe about 0.75 ns behind SMP at
* every corner. resamp lets go of the plates up to 0.66 ns after SMP falls, and the
* plates must be free before the comparators kick VSH at the strobe.
XSR2 DLY RC2 VSS rppd w=0.5u l=12u b=0
XSC2 RC2 VSS cap_cmim w=6u l=6u
CSC2 RC2 VSS 3f
XSXP DL2 RC2 VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XSXN DL2 RC2 VSS VSS sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XSDL DLYS DL2 VDDD VSS sg13g2_inv_1
XST STBB DLYS DEC VDDD VSS sg13g2_nand2_2
XSD STB STBB VDDD VSS sg13g2_inv_8
.ends clkgen
