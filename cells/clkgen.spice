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

* Strobe delay: 14 kOhm rppd into 150 fF of MIM, about 2 ns at typical
* An RC delay tracks the corners better than a gate chain (R and C within 10%).
XRD1 RCIN CK VDDD VSS sg13g2_inv_1
XRD RCIN RCOUT VSS rppd w=0.5u l=26u b=0
XCD RCOUT VSS cap_cmim w=10u l=10u
* estimated MIM bottom plate and wire
CPD RCOUT VSS 5f
XRD2 DL1 RCOUT VDDD VSS sg13g2_inv_1
XRD3 DLY DL1 VDDD VSS sg13g2_inv_1

* Strobe and amplifier sample
XST STBB DLY DEC VDDD VSS sg13g2_nand2_1
XSD STB STBB VDDD VSS sg13g2_inv_8
XSM SMPB DLY RAN VDDD VSS sg13g2_and2_1
XSN SMP SMPB VDDD VSS sg13g2_inv_4
.ends clkgen
