* tapsel
.subckt tapsel OP0 OP1 OP2 OP3 OP4 OP5 OP6 OP7 OP8 OP9 OP10 OP11 OP12 OP13 ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 ON9 ON10 ON11 ON12 ON13 FORCE N2 N4 N6 N8 N10 N12 N14 N16 N18 N20 N22 N24 N26 N28 N30 BUSP BUSN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 VDDD VSS

* word valid
XVALID0 VALID0 OP0 ON0 VDDD VSS sg13g2_or2_1
XVALID1 VALID1 OP1 ON1 VDDD VSS sg13g2_or2_1
XVALID2 VALID2 OP2 ON2 VDDD VSS sg13g2_or2_1
XVALID3 VALID3 OP3 ON3 VDDD VSS sg13g2_or2_1
XVALID4 VALID4 OP4 ON4 VDDD VSS sg13g2_or2_1
XVALID5 VALID5 OP5 ON5 VDDD VSS sg13g2_or2_1
XVALID6 VALID6 OP6 ON6 VDDD VSS sg13g2_or2_1
XVALID7 VALID7 OP7 ON7 VDDD VSS sg13g2_or2_1
XVALID8 VALID8 OP8 ON8 VDDD VSS sg13g2_or2_1
XVALID9 VALID9 OP9 ON9 VDDD VSS sg13g2_or2_1
XVALID10 VALID10 OP10 ON10 VDDD VSS sg13g2_or2_1
XVALID11 VALID11 OP11 ON11 VDDD VSS sg13g2_or2_1
XVALID12 VALID12 OP12 ON12 VDDD VSS sg13g2_or2_1
XVALID13 VALID13 OP13 ON13 VDDD VSS sg13g2_or2_1
XALL0 ALLB0 VALID0 VALID1 VALID2 VALID3 VDDD VSS sg13g2_nand4_1
XALL1 ALLB1 VALID4 VALID5 VALID6 VALID7 VDDD VSS sg13g2_nand4_1
XALL2 ALLB2 VALID8 VALID9 VALID10 VALID11 VDDD VSS sg13g2_nand4_1
XALL3 ALLB3 VALID12 VALID13 VDDD VSS sg13g2_nand2_1
XALL ALL ALLB0 ALLB1 ALLB2 ALLB3 VDDD VSS sg13g2_nor4_1

* The taps wait one short delay for the decoder to settle and open as soon as
* any comparator resets. SEL is latched while ALL is high, so it holds through
* the reset until the next word is valid.
XSETTLE ALLSETTLED ALL VDDD VSS sg13g2_dlygate4sd1_1
XWORD WORD ALL ALLSETTLED VDDD VSS sg13g2_and2_2
XLATE ALLLATE ALL VDDD VSS sg13g2_dlygate4sd3_1

* thermometer, held for one delay cell after the reset
* The hold keeps the decoder still while WORD and the SEL latches close, so
* neither a tap nor a latch sees the word collapse to level 0.
XHOLD0 OPLATE0 OP0 VDDD VSS sg13g2_dlygate4sd3_1
XTHERM0 T0 OP0 OPLATE0 VDDD VSS sg13g2_or2_1
XHOLD1 OPLATE1 OP1 VDDD VSS sg13g2_dlygate4sd3_1
XTHERM1 T1 OP1 OPLATE1 VDDD VSS sg13g2_or2_1
XHOLD2 OPLATE2 OP2 VDDD VSS sg13g2_dlygate4sd3_1
XTHERM2 T2 OP2 OPLATE2 VDDD VSS sg13g2_or2_1
XHOLD3 OPLATE3 OP3 VDDD VSS sg13g2_dlygate4sd3_1
XTHERM3 T3 OP3 OPLATE3 VDDD VSS sg13g2_or2_1
XHOLD4 OPLATE4 OP4 VDDD VSS sg13g2_dlygate4sd3_1
XTHERM4 T4 OP4 OPLATE4 VDDD VSS sg13g2_or2_1
XHOLD5 OPLATE5 OP5 VDDD VSS sg13g2_dlygate4sd3_1
XTHERM5 T5 OP5 OPLATE5 VDDD VSS sg13g2_or2_1
XHOLD6 OPLATE6 OP6 VDDD VSS sg13g2_dlygate4sd3_1
XTHERM6 T6 OP6 OPLATE6 VDDD VSS sg13g2_or2_1
XHOLD7 OPLATE7 OP7 VDDD VSS sg13g2_dlygate4sd3_1
XTHERM7 T7 OP7 OPLATE7 VDDD VSS sg13g2_or2_1
XHOLD8 OPLATE8 OP8 VDDD VSS sg13g2_dlygate4sd3_1
XTHERM8 T8 OP8 OPLATE8 VDDD VSS sg13g2_or2_1
XHOLD9 OPLATE9 OP9 VDDD VSS sg13g2_dlygate4sd3_1
XTHERM9 T9 OP9 OPLATE9 VDDD VSS sg13g2_or2_1
XHOLD10 OPLATE10 OP10 VDDD VSS sg13g2_dlygate4sd3_1
XTHERM10 T10 OP10 OPLATE10 VDDD VSS sg13g2_or2_1
XHOLD11 OPLATE11 OP11 VDDD VSS sg13g2_dlygate4sd3_1
XTHERM11 T11 OP11 OPLATE11 VDDD VSS sg13g2_or2_1
XHOLD12 OPLATE12 OP12 VDDD VSS sg13g2_dlygate4sd3_1
XTHERM12 T12 OP12 OPLATE12 VDDD VSS sg13g2_or2_1
XHOLD13 OPLATE13 OP13 VDDD VSS sg13g2_dlygate4sd3_1
XTHERM13 T13 OP13 OPLATE13 VDDD VSS sg13g2_or2_1

* bubble removal, majority of three neighbours
XMAJ0 M0 T0 T1 VDDD VSS sg13g2_or2_1
XMAJ1A MAB1 T0 T1 VDDD VSS sg13g2_nand2_1
XMAJ1B MCB1 T0 T1 T2 VDDD VSS sg13g2_o21ai_1
XMAJ1C M1 MAB1 MCB1 VDDD VSS sg13g2_nand2_1
XMAJ2A MAB2 T1 T2 VDDD VSS sg13g2_nand2_1
XMAJ2B MCB2 T1 T2 T3 VDDD VSS sg13g2_o21ai_1
XMAJ2C M2 MAB2 MCB2 VDDD VSS sg13g2_nand2_1
XMAJ3A MAB3 T2 T3 VDDD VSS sg13g2_nand2_1
XMAJ3B MCB3 T2 T3 T4 VDDD VSS sg13g2_o21ai_1
XMAJ3C M3 MAB3 MCB3 VDDD VSS sg13g2_nand2_1
XMAJ4A MAB4 T3 T4 VDDD VSS sg13g2_nand2_1
XMAJ4B MCB4 T3 T4 T5 VDDD VSS sg13g2_o21ai_1
XMAJ4C M4 MAB4 MCB4 VDDD VSS sg13g2_nand2_1
XMAJ5A MAB5 T4 T5 VDDD VSS sg13g2_nand2_1
XMAJ5B MCB5 T4 T5 T6 VDDD VSS sg13g2_o21ai_1
XMAJ5C M5 MAB5 MCB5 VDDD VSS sg13g2_nand2_1
XMAJ6A MAB6 T5 T6 VDDD VSS sg13g2_nand2_1
XMAJ6B MCB6 T5 T6 T7 VDDD VSS sg13g2_o21ai_1
XMAJ6C M6 MAB6 MCB6 VDDD VSS sg13g2_nand2_1
XMAJ7A MAB7 T6 T7 VDDD VSS sg13g2_nand2_1
XMAJ7B MCB7 T6 T7 T8 VDDD VSS sg13g2_o21ai_1
XMAJ7C M7 MAB7 MCB7 VDDD VSS sg13g2_nand2_1
XMAJ8A MAB8 T7 T8 VDDD VSS sg13g2_nand2_1
XMAJ8B MCB8 T7 T8 T9 VDDD VSS sg13g2_o21ai_1
XMAJ8C M8 MAB8 MCB8 VDDD VSS sg13g2_nand2_1
XMAJ9A MAB9 T8 T9 VDDD VSS sg13g2_nand2_1
XMAJ9B MCB9 T8 T9 T10 VDDD VSS sg13g2_o21ai_1
XMAJ9C M9 MAB9 MCB9 VDDD VSS sg13g2_nand2_1
XMAJ10A MAB10 T9 T10 VDDD VSS sg13g2_nand2_1
XMAJ10B MCB10 T9 T10 T11 VDDD VSS sg13g2_o21ai_1
XMAJ10C M10 MAB10 MCB10 VDDD VSS sg13g2_nand2_1
XMAJ11A MAB11 T10 T11 VDDD VSS sg13g2_nand2_1
XMAJ11B MCB11 T10 T11 T12 VDDD VSS sg13g2_o21ai_1
XMAJ11C M11 MAB11 MCB11 VDDD VSS sg13g2_nand2_1
XMAJ12A MAB12 T11 T12 VDDD VSS sg13g2_nand2_1
XMAJ12B MCB12 T11 T12 T13 VDDD VSS sg13g2_o21ai_1
XMAJ12C M12 MAB12 MCB12 VDDD VSS sg13g2_nand2_1
XMAJ13 M13 T12 T13 VDDD VSS sg13g2_and2_1

* one-hot level, level k for d = k - 7
XEDGE0 EDGE0 M0 VDDD VSS sg13g2_inv_1
XEDGE1 EDGE1 M1 M0 VDDD VSS sg13g2_nor2b_1
XEDGE2 EDGE2 M2 M1 VDDD VSS sg13g2_nor2b_1
XEDGE3 EDGE3 M3 M2 VDDD VSS sg13g2_nor2b_1
XEDGE4 EDGE4 M4 M3 VDDD VSS sg13g2_nor2b_1
XEDGE5 EDGE5 M5 M4 VDDD VSS sg13g2_nor2b_1
XEDGE6 EDGE6 M6 M5 VDDD VSS sg13g2_nor2b_1
XEDGE7 EDGE7 M7 M6 VDDD VSS sg13g2_nor2b_1
XEDGE8 EDGE8 M8 M7 VDDD VSS sg13g2_nor2b_1
XEDGE9 EDGE9 M9 M8 VDDD VSS sg13g2_nor2b_1
XEDGE10 EDGE10 M10 M9 VDDD VSS sg13g2_nor2b_1
XEDGE11 EDGE11 M11 M10 VDDD VSS sg13g2_nor2b_1
XEDGE12 EDGE12 M12 M11 VDDD VSS sg13g2_nor2b_1
XEDGE13 EDGE13 M13 M12 VDDD VSS sg13g2_nor2b_1
XEDGE14 EDGE14 M13 VDDD VSS sg13g2_buf_1
XPICK0 PICK0 EDGE0 WORD VDDD VSS sg13g2_and2_1
XPICK1 PICK1 EDGE1 WORD VDDD VSS sg13g2_and2_1
XPICK2 PICK2 EDGE2 WORD VDDD VSS sg13g2_and2_1
XPICK3 PICK3 EDGE3 WORD VDDD VSS sg13g2_and2_1
XPICK4 PICK4 EDGE4 WORD VDDD VSS sg13g2_and2_1
XPICK5 PICK5 EDGE5 WORD VDDD VSS sg13g2_and2_1
XPICK6 PICK6 EDGE6 WORD VDDD VSS sg13g2_and2_1
XPICK7 PICK7 EDGE7 WORD VDDD VSS sg13g2_and2_1
XPICK8 PICK8 EDGE8 WORD VDDD VSS sg13g2_and2_1
XPICK9 PICK9 EDGE9 WORD VDDD VSS sg13g2_and2_1
XPICK10 PICK10 EDGE10 WORD VDDD VSS sg13g2_and2_1
XPICK11 PICK11 EDGE11 WORD VDDD VSS sg13g2_and2_1
XPICK12 PICK12 EDGE12 WORD VDDD VSS sg13g2_and2_1
XPICK13 PICK13 EDGE13 WORD VDDD VSS sg13g2_and2_1
XPICK14 PICK14 EDGE14 WORD VDDD VSS sg13g2_and2_1

* SEL out, latched while the word is valid
* The latch input waits for ALLLATE, so a new word first clears SEL and the
* latch closes on the reset while its input still holds the old level.
XSELD0 SELD0 EDGE0 ALLLATE VDDD VSS sg13g2_and2_1
XSEL0 SEL0 SELD0 ALL VDDD VSS sg13g2_dlhq_1
XSELD1 SELD1 EDGE1 ALLLATE VDDD VSS sg13g2_and2_1
XSEL1 SEL1 SELD1 ALL VDDD VSS sg13g2_dlhq_1
XSELD2 SELD2 EDGE2 ALLLATE VDDD VSS sg13g2_and2_1
XSEL2 SEL2 SELD2 ALL VDDD VSS sg13g2_dlhq_1
XSELD3 SELD3 EDGE3 ALLLATE VDDD VSS sg13g2_and2_1
XSEL3 SEL3 SELD3 ALL VDDD VSS sg13g2_dlhq_1
XSELD4 SELD4 EDGE4 ALLLATE VDDD VSS sg13g2_and2_1
XSEL4 SEL4 SELD4 ALL VDDD VSS sg13g2_dlhq_1
XSELD5 SELD5 EDGE5 ALLLATE VDDD VSS sg13g2_and2_1
XSEL5 SEL5 SELD5 ALL VDDD VSS sg13g2_dlhq_1
XSELD6 SELD6 EDGE6 ALLLATE VDDD VSS sg13g2_and2_1
XSEL6 SEL6 SELD6 ALL VDDD VSS sg13g2_dlhq_1
XSELD7 SELD7 EDGE7 ALLLATE VDDD VSS sg13g2_and2_1
XSEL7 SEL7 SELD7 ALL VDDD VSS sg13g2_dlhq_1
XSELD8 SELD8 EDGE8 ALLLATE VDDD VSS sg13g2_and2_1
XSEL8 SEL8 SELD8 ALL VDDD VSS sg13g2_dlhq_1
XSELD9 SELD9 EDGE9 ALLLATE VDDD VSS sg13g2_and2_1
XSEL9 SEL9 SELD9 ALL VDDD VSS sg13g2_dlhq_1
XSELD10 SELD10 EDGE10 ALLLATE VDDD VSS sg13g2_and2_1
XSEL10 SEL10 SELD10 ALL VDDD VSS sg13g2_dlhq_1
XSELD11 SELD11 EDGE11 ALLLATE VDDD VSS sg13g2_and2_1
XSEL11 SEL11 SELD11 ALL VDDD VSS sg13g2_dlhq_1
XSELD12 SELD12 EDGE12 ALLLATE VDDD VSS sg13g2_and2_1
XSEL12 SEL12 SELD12 ALL VDDD VSS sg13g2_dlhq_1
XSELD13 SELD13 EDGE13 ALLLATE VDDD VSS sg13g2_and2_1
XSEL13 SEL13 SELD13 ALL VDDD VSS sg13g2_dlhq_1
XSELD14 SELD14 EDGE14 ALLLATE VDDD VSS sg13g2_and2_1
XSEL14 SEL14 SELD14 ALL VDDD VSS sg13g2_dlhq_1

* tap enables, FORCE moves the tap to the middle and leaves SEL alone
* FORCE changes at a phase edge, where the last word can still be valid, so it is
* latched while the comparators are reset and held through each word. A change
* would otherwise swap the closed tap for a few hundred ps.
XALLN ALLN ALL VDDD VSS sg13g2_inv_1
XFORCEHOLD FORCEHELD FORCE ALLN VDDD VSS sg13g2_dlhq_1
* The forced mid tap goes through the same and2 and two-stage gate as a
* decided tap, so it closes at the same time after the strobe.
XENABLE0 EN0 FORCEHELD PICK0 VDDD VSS sg13g2_nor2b_1
XENABLE1 EN1 FORCEHELD PICK1 VDDD VSS sg13g2_nor2b_1
XENABLE2 EN2 FORCEHELD PICK2 VDDD VSS sg13g2_nor2b_1
XENABLE3 EN3 FORCEHELD PICK3 VDDD VSS sg13g2_nor2b_1
XENABLE4 EN4 FORCEHELD PICK4 VDDD VSS sg13g2_nor2b_1
XENABLE5 EN5 FORCEHELD PICK5 VDDD VSS sg13g2_nor2b_1
XENABLE6 EN6 FORCEHELD PICK6 VDDD VSS sg13g2_nor2b_1
XFORCE MIDFORCED FORCEHELD WORD VDDD VSS sg13g2_and2_1
XENABLE7 EN7 MIDFORCED PICK7 VDDD VSS sg13g2_or2_1
XENABLE8 EN8 FORCEHELD PICK8 VDDD VSS sg13g2_nor2b_1
XENABLE9 EN9 FORCEHELD PICK9 VDDD VSS sg13g2_nor2b_1
XENABLE10 EN10 FORCEHELD PICK10 VDDD VSS sg13g2_nor2b_1
XENABLE11 EN11 FORCEHELD PICK11 VDDD VSS sg13g2_nor2b_1
XENABLE12 EN12 FORCEHELD PICK12 VDDD VSS sg13g2_nor2b_1
XENABLE13 EN13 FORCEHELD PICK13 VDDD VSS sg13g2_nor2b_1
XENABLE14 EN14 FORCEHELD PICK14 VDDD VSS sg13g2_nor2b_1

* switch drivers
XDRIVEN0 GN0 EN0 VDDD VSS sg13g2_buf_2
XDRIVEP0 GP0 EN0 VDDD VSS sg13g2_inv_2
XDRIVEN1 GN1 EN1 VDDD VSS sg13g2_buf_2
XDRIVEP1 GP1 EN1 VDDD VSS sg13g2_inv_2
XDRIVEN2 GN2 EN2 VDDD VSS sg13g2_buf_2
XDRIVEP2 GP2 EN2 VDDD VSS sg13g2_inv_2
XDRIVEN3 GN3 EN3 VDDD VSS sg13g2_buf_2
XDRIVEP3 GP3 EN3 VDDD VSS sg13g2_inv_2
XDRIVEN4 GN4 EN4 VDDD VSS sg13g2_buf_2
XDRIVEP4 GP4 EN4 VDDD VSS sg13g2_inv_2
XDRIVEN5 GN5 EN5 VDDD VSS sg13g2_buf_2
XDRIVEP5 GP5 EN5 VDDD VSS sg13g2_inv_2
XDRIVEN6 GN6 EN6 VDDD VSS sg13g2_buf_2
XDRIVEP6 GP6 EN6 VDDD VSS sg13g2_inv_2
XDRIVEN7 GN7 EN7 VDDD VSS sg13g2_buf_2
XDRIVEP7 GP7 EN7 VDDD VSS sg13g2_inv_2
XDRIVEN8 GN8 EN8 VDDD VSS sg13g2_buf_2
XDRIVEP8 GP8 EN8 VDDD VSS sg13g2_inv_2
XDRIVEN9 GN9 EN9 VDDD VSS sg13g2_buf_2
XDRIVEP9 GP9 EN9 VDDD VSS sg13g2_inv_2
XDRIVEN10 GN10 EN10 VDDD VSS sg13g2_buf_2
XDRIVEP10 GP10 EN10 VDDD VSS sg13g2_inv_2
XDRIVEN11 GN11 EN11 VDDD VSS sg13g2_buf_2
XDRIVEP11 GP11 EN11 VDDD VSS sg13g2_inv_2
XDRIVEN12 GN12 EN12 VDDD VSS sg13g2_buf_2
XDRIVEP12 GP12 EN12 VDDD VSS sg13g2_inv_2
XDRIVEN13 GN13 EN13 VDDD VSS sg13g2_buf_2
XDRIVEP13 GP13 EN13 VDDD VSS sg13g2_inv_2
XDRIVEN14 GN14 EN14 VDDD VSS sg13g2_buf_2
XDRIVEP14 GP14 EN14 VDDD VSS sg13g2_inv_2

* tap switches
* Both devices sit near threshold at a 0.6 V tap with 1.08 V, so the widths are set
* for about 1 kOhm there at slow. Level k puts node 2 + 2k on BUSP and 30 - 2k on BUSN.
XMSWNP0 BUSP GN0 N2 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPP0 BUSP GP0 N2 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNN0 BUSN GN0 N30 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPN0 BUSN GP0 N30 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNP1 BUSP GN1 N4 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPP1 BUSP GP1 N4 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNN1 BUSN GN1 N28 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPN1 BUSN GP1 N28 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNP2 BUSP GN2 N6 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPP2 BUSP GP2 N6 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNN2 BUSN GN2 N26 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPN2 BUSN GP2 N26 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNP3 BUSP GN3 N8 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPP3 BUSP GP3 N8 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNN3 BUSN GN3 N24 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPN3 BUSN GP3 N24 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNP4 BUSP GN4 N10 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPP4 BUSP GP4 N10 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNN4 BUSN GN4 N22 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPN4 BUSN GP4 N22 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNP5 BUSP GN5 N12 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPP5 BUSP GP5 N12 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNN5 BUSN GN5 N20 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPN5 BUSN GP5 N20 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNP6 BUSP GN6 N14 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPP6 BUSP GP6 N14 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNN6 BUSN GN6 N18 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPN6 BUSN GP6 N18 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNP7 BUSP GN7 N16 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPP7 BUSP GP7 N16 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNN7 BUSN GN7 N16 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPN7 BUSN GP7 N16 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNP8 BUSP GN8 N18 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPP8 BUSP GP8 N18 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNN8 BUSN GN8 N14 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPN8 BUSN GP8 N14 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNP9 BUSP GN9 N20 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPP9 BUSP GP9 N20 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNN9 BUSN GN9 N12 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPN9 BUSN GP9 N12 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNP10 BUSP GN10 N22 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPP10 BUSP GP10 N22 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNN10 BUSN GN10 N10 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPN10 BUSN GP10 N10 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNP11 BUSP GN11 N24 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPP11 BUSP GP11 N24 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNN11 BUSN GN11 N8 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPN11 BUSN GP11 N8 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNP12 BUSP GN12 N26 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPP12 BUSP GP12 N26 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNN12 BUSN GN12 N6 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPN12 BUSN GP12 N6 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNP13 BUSP GN13 N28 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPP13 BUSP GP13 N28 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNN13 BUSN GN13 N4 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPN13 BUSN GP13 N4 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNP14 BUSP GN14 N30 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPP14 BUSP GP14 N30 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XMSWNN14 BUSN GN14 N2 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMSWPN14 BUSN GP14 N2 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u

* bus wires to the coupling capacitors (estimate)
CWP BUSP VSS 20f
CWN BUSN VSS 20f
.ends tapsel
