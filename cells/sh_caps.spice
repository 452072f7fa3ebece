* Flip-around capacitor pairs A and B of the sample-and-hold, with their switches
.subckt sh_caps VINP VINN RESP RESN OPIP OPIN VSHP VSHN VCMI VCM A_SE A_SV A_SR A_H B_SE B_SR B_H B_RST VDDD VSS

* Control complements
* Only the transmission gates need them; the right-plate switches are NMOS alone
XIA1 a_sv_b A_SV VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIA2 a_sv_b A_SV VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XIA3 a_sr_b A_SR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIA4 a_sr_b A_SR VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XIA5 a_h_b A_H VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XIA6 a_h_b A_H VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XIB1 b_sr_b B_SR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIB2 b_sr_b B_SR VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XIB3 b_h_b B_H VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XIB4 b_h_b B_H VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XIB5 b_rst_b B_RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIB6 b_rst_b B_RST VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Capacitors
* 0.5 pF a side gives a differential kT/C of 0.13 mV; bottom plates (MINUS) on the driven left side
XCAP alp arp cap_cmim w=18.3e-6 l=18.3e-6
XCAN aln arn cap_cmim w=18.3e-6 l=18.3e-6
XCBP blp brp cap_cmim w=18.3e-6 l=18.3e-6
XCBN bln brn cap_cmim w=18.3e-6 l=18.3e-6
* Bottom-plate parasitics, estimate (3 %)
CPAP alp VSS 15f
CPAN aln VSS 15f
CPBP blp VSS 15f
CPBN bln VSS 15f

* Pair A input sampling
* Transmission gates, because the input spans 0.35 V to 0.85 V at a 1.08 V supply
XSVAP1 alp A_SV VINP VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSVAP2 alp a_sv_b VINP VDDD sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XSVAN1 aln A_SV VINN VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSVAN2 aln a_sv_b VINN VDDD sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* Pair A residue sampling
XSRAP1 alp A_SR RESP VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSRAP2 alp a_sr_b RESP VDDD sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XSRAN1 aln A_SR RESN VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSRAN2 aln a_sr_b RESN VDDD sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* Pair A right plates to VCMI
XSEAP arp A_SE VCMI VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSEAN arn A_SE VCMI VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Pair A hold
* Wide gates on the output side keep the switch pole far above the loop unity gain.
* The plate sampled from the positive pin returns to the inverting input, which gives a
* non-inverting hold with gain 1.
XHAP1 alp A_H VSHP VSS sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XHAP2 alp a_h_b VSHP VDDD sg13_lv_pmos w=32u l=0.13u ng=2 ad=6.08p as=10.88p pd=32.76u ps=65.36u
XHAN1 aln A_H VSHN VSS sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XHAN2 aln a_h_b VSHN VDDD sg13_lv_pmos w=32u l=0.13u ng=2 ad=6.08p as=10.88p pd=32.76u ps=65.36u
XHAP3 arp A_H OPIN VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XHAN3 arn A_H OPIP VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Pair B residue sampling
XSRBP1 blp B_SR RESP VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSRBP2 blp b_sr_b RESP VDDD sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XSRBN1 bln B_SR RESN VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSRBN2 bln b_sr_b RESN VDDD sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* Pair B right plates to VCMI
XSEBP brp B_SE VCMI VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XSEBN brn B_SE VCMI VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Pair B hold
XHBP1 blp B_H VSHP VSS sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XHBP2 blp b_h_b VSHP VDDD sg13_lv_pmos w=32u l=0.13u ng=2 ad=6.08p as=10.88p pd=32.76u ps=65.36u
XHBN1 bln B_H VSHN VSS sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XHBN2 bln b_h_b VSHN VDDD sg13_lv_pmos w=32u l=0.13u ng=2 ad=6.08p as=10.88p pd=32.76u ps=65.36u
XHBP3 brp B_H OPIN VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XHBN3 brn B_H OPIP VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Pair B reset to VCM
XRBP1 blp B_RST VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRBP2 blp b_rst_b VCM VDDD sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRBN1 bln B_RST VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRBN2 bln b_rst_b VCM VDDD sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

.ends sh_caps
