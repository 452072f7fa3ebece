* tafcyc top level: S/H, residue amplifier, decision path, bias, clock generator and sequencer
* The sequencer runs in Icarus through d_cosim. Its .model card (tafcyc_sequencer) is given by the
* deck, because the path of the compiled sequencer depends on where the project is.
.subckt tafcyc VINP VINN VREFP VREFN CLK RSTN TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ D8 D7 D6 D5 D4 D3 D2 D1 D0 DV VDDA VDDD VSS

* Bias and reference ladder
Xbias ibo ibr vcmi VDDA VSS bias
Xladder VREFP VREFN n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 ladder

* Sample-and-hold
* pair A samples in P0 and P2 and holds in P1 and P3; pair B samples in P1, holds in P2,
* is reset in P3 and parks around the op-amp in P0
Xcaps VINP VINN resp resn opip opin vshp vshn vcmi n16 even s0 s2 odd odd s1 even s3 VDDD VSS sh_caps
Xopamp opip opin vshp vshn n16 ibo VDDA VSS sh_opamp

* Residue amplifier
Xresamp vshp vshn botp botn resp resn code4 code3 code2 code1 code0 smp n10 ibr VDDD VDDA VSS resamp

* Comparators, threshold (2i - 13) 31.25 mV
Xcomp0 vshp vshn n3 n29 stb op0 on0 VDDA VSS comparator
Xcomp1 vshp vshn n5 n27 stb op1 on1 VDDA VSS comparator
Xcomp2 vshp vshn n7 n25 stb op2 on2 VDDA VSS comparator
Xcomp3 vshp vshn n9 n23 stb op3 on3 VDDA VSS comparator
Xcomp4 vshp vshn n11 n21 stb op4 on4 VDDA VSS comparator
Xcomp5 vshp vshn n13 n19 stb op5 on5 VDDA VSS comparator
Xcomp6 vshp vshn n15 n17 stb op6 on6 VDDA VSS comparator
Xcomp7 vshp vshn n17 n15 stb op7 on7 VDDA VSS comparator
Xcomp8 vshp vshn n19 n13 stb op8 on8 VDDA VSS comparator
Xcomp9 vshp vshn n21 n11 stb op9 on9 VDDA VSS comparator
Xcomp10 vshp vshn n23 n9 stb op10 on10 VDDA VSS comparator
Xcomp11 vshp vshn n25 n7 stb op11 on11 VDDA VSS comparator
Xcomp12 vshp vshn n27 n5 stb op12 on12 VDDA VSS comparator
Xcomp13 vshp vshn n29 n3 stb op13 on13 VDDA VSS comparator

* Tap selection
Xtapsel op0 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13
+ force n2 n4 n6 n8 n10 n12 n14 n16 n18 n20 n22 n24 n26 n28 n30 botp botn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 VDDD VSS tapsel

* Clock generator
Xclkgen CLK RSTN np0 np1 np2 np3 s0 s1 s2 s3 even odd stb smp VDDD VSS clkgen

* Wire estimates between blocks
* VSH runs past fourteen comparators and the coupling capacitors; STB fans out to the
* fourteen comparators; the residue reaches both S/H pairs.
cwvshp vshp VSS 40f
cwvshn vshn VSS 40f
cwresp resp VSS 20f
cwresn resn VSS 20f
cwbotp botp VSS 20f
cwbotn botn VSS 20f
cwstb stb VSS 60f
cweven even VSS 25f
cwodd odd VSS 25f
cws0 s0 VSS 15f
cws1 s1 VSS 15f
cws2 s2 VSS 15f
cws3 s3 VSS 15f
cwsmp smp VSS 15f

* Sequencer
* SPICE names are not case-sensitive, so the registered trim is code4..code0, apart from the TRIM pins.
* The inputs have one threshold at half the digital supply, so they pass no X between two thresholds.
* The outputs change 0.3 ns after CLK, near the clock-to-output delay of a kit flop, so clkgen's
* retiming flops see the hold time that the routed block gives them.
Aseq_in [CLK RSTN TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 op7]
+ [d_clk d_rstn d_test d_tin4 d_tin3 d_tin2 d_tin1 d_tin0 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_c7] tafcyc_to_logic
Aseq [d_clk d_rstn d_test d_tin4 d_tin3 d_tin2 d_tin1 d_tin0 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_c7]
+ [d_np3 d_np2 d_np1 d_np0 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_dv d_force d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_spare]
+ tafcyc_sequencer
Aseq_out [d_np3 d_np2 d_np1 d_np0 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_dv d_force d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [np3 np2 np1 np0 D8 D7 D6 D5 D4 D3 D2 D1 D0 DV force code4 code3 code2 code1 code0] tafcyc_from_logic
.model tafcyc_to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
.model tafcyc_from_logic dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1f
+ t_rise=100p t_fall=100p
.ends tafcyc
