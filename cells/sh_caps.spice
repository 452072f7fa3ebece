* Flip-around capacitor pairs A and B of the sample-and-hold, with their switches
.subckt sh_caps VINP VINN RESP RESN OPIP OPIN VSHP VSHN VCMI VCM A_SE A_SV A_SR A_H B_SE B_SR B_H B_RST VDDD VSS

* Control complements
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

* Right-plate hold drive
* Two inverters, so the right-plate switches close after the op-amp input equaliser opens
XIAR1 a_hm A_H VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIAR2 a_hm A_H VDDD VDDD sg13_lv_pmos w=2u l=0.25u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XIAR3 a_hr a_hm VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIAR4 a_hr a_hm VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XIBR1 b_hm B_H VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIBR2 b_hm B_H VDDD VDDD sg13_lv_pmos w=2u l=0.25u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XIBR3 b_hr b_hm VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIBR4 b_hr b_hm VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Equaliser drive
* NOR of the two holds, high only in the non-overlap between them
XIQ1 eq_m A_H VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XIQ2 eq B_H eq_m VDDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XIQ3 eq A_H VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XIQ4 eq B_H VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Capacitors
* 0.5 pF a side gives a differential kT/C of 0.13 mV. The bottom plate (MINUS) is on the
* driven left side, so its parasitic stays off the op-amp inputs.
XCAP arp alp cap_cmim w=18.3e-6 l=18.3e-6
XCAN arn aln cap_cmim w=18.3e-6 l=18.3e-6
XCBP brp blp cap_cmim w=18.3e-6 l=18.3e-6
XCBN brn bln cap_cmim w=18.3e-6 l=18.3e-6
* Bottom plates, estimate (3 %)
CPAP alp VSS 15f
CPAN aln VSS 15f
CPBP blp VSS 15f
CPBN bln VSS 15f

* Pair A input sampling
* Every left-plate switch is an NMOS with a bootstrapped gate. While the control is low, XBT
* charges the 0.27 pF capacitor to VDDD and XBD/XBE hold the gate at VSS. When it rises, XBK
* pulls node p to the bottom plate, XBG connects the top plate to the gate, and XBI lifts the
* bottom plate to the source, so the gate sits about 0.9 VDDD above the signal. Vgs stays near
* VDDD, and so does every terminal pair that faces a boosted node, because those nodes only meet
* the signal or VDDD. Each switch is off for at least one 25 ns phase, which recharges it.
XSAVP alp gavp VINP VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCBAVP tavp bavp cap_cmim w=13.5e-6 l=13.5e-6
CPBAVP bavp VSS 8f
XBBAVP bavp a_sv_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBTAVP VDDD gavp tavp tavp sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBGAVP gavp pavp tavp tavp sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBPAVP pavp A_SV VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBKAVP pavp A_SV bavp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBQAVP pavp gavp bavp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBIAVP VINP gavp bavp VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBDAVP gavp VDDD mavp VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBEAVP mavp a_sv_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XSAVN aln gavn VINN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCBAVN tavn bavn cap_cmim w=13.5e-6 l=13.5e-6
CPBAVN bavn VSS 8f
XBBAVN bavn a_sv_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBTAVN VDDD gavn tavn tavn sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBGAVN gavn pavn tavn tavn sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBPAVN pavn A_SV VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBKAVN pavn A_SV bavn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBQAVN pavn gavn bavn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBIAVN VINN gavn bavn VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBDAVN gavn VDDD mavn VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBEAVN mavn a_sv_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Pair A residue sampling
* 4 um is about 0.3 kOhm at slow at every level, 0.16 ns into the pair
XSARP alp garp RESP VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCBARP tarp barp cap_cmim w=13.5e-6 l=13.5e-6
CPBARP barp VSS 8f
XBBARP barp a_sr_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBTARP VDDD garp tarp tarp sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBGARP garp parp tarp tarp sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBPARP parp A_SR VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBKARP parp A_SR barp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBQARP parp garp barp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBIARP RESP garp barp VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBDARP garp VDDD marp VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBEARP marp a_sr_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XSARN aln garn RESN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCBARN tarn barn cap_cmim w=13.5e-6 l=13.5e-6
CPBARN barn VSS 8f
XBBARN barn a_sr_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBTARN VDDD garn tarn tarn sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBGARN garn parn tarn tarn sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBPARN parn A_SR VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBKARN parn A_SR barn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBQARN parn garn barn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBIARN RESN garn barn VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBDARN garn VDDD marn VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBEARN marn a_sr_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Pair A right plates to VCMI
XSEAP arp A_SE VCMI VSS sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
XSEAN arn A_SE VCMI VSS sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u

* Pair A hold
* The plate sampled from the positive pin returns to the inverting input, which gives a
* non-inverting hold with gain 1. The left switches are bootstrapped too: a transmission gate
* near mid-rail at slow is over 1 kOhm, which in the feedback path cost 12 deg of margin.
XSAHP alp gahp VSHP VSS sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XCBAHP tahp bahp cap_cmim w=13.5e-6 l=13.5e-6
CPBAHP bahp VSS 8f
XBBAHP bahp a_h_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBTAHP VDDD gahp tahp tahp sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBGAHP gahp pahp tahp tahp sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBPAHP pahp A_H VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBKAHP pahp A_H bahp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBQAHP pahp gahp bahp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBIAHP VSHP gahp bahp VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBDAHP gahp VDDD mahp VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBEAHP mahp a_h_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XSAHN aln gahn VSHN VSS sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XCBAHN tahn bahn cap_cmim w=13.5e-6 l=13.5e-6
CPBAHN bahn VSS 8f
XBBAHN bahn a_h_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBTAHN VDDD gahn tahn tahn sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBGAHN gahn pahn tahn tahn sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBPAHN pahn A_H VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBKAHN pahn A_H bahn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBQAHN pahn gahn bahn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBIAHN VSHN gahn bahn VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBDAHN gahn VDDD mahn VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBEAHN mahn a_h_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XHAP3 arp a_hr OPIN VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XHAN3 arn a_hr OPIP VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Pair B residue sampling
XSBRP blp gbrp RESP VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCBBRP tbrp bbrp cap_cmim w=13.5e-6 l=13.5e-6
CPBBRP bbrp VSS 8f
XBBBRP bbrp b_sr_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBTBRP VDDD gbrp tbrp tbrp sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBGBRP gbrp pbrp tbrp tbrp sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBPBRP pbrp B_SR VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBKBRP pbrp B_SR bbrp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBQBRP pbrp gbrp bbrp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBIBRP RESP gbrp bbrp VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBDBRP gbrp VDDD mbrp VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBEBRP mbrp b_sr_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XSBRN bln gbrn RESN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCBBRN tbrn bbrn cap_cmim w=13.5e-6 l=13.5e-6
CPBBRN bbrn VSS 8f
XBBBRN bbrn b_sr_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBTBRN VDDD gbrn tbrn tbrn sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBGBRN gbrn pbrn tbrn tbrn sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBPBRN pbrn B_SR VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBKBRN pbrn B_SR bbrn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBQBRN pbrn gbrn bbrn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBIBRN RESN gbrn bbrn VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBDBRN gbrn VDDD mbrn VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBEBRN mbrn b_sr_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Pair B right plates to VCMI
XSEBP brp B_SE VCMI VSS sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
XSEBN brn B_SE VCMI VSS sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u

* Pair B hold
XSBHP blp gbhp VSHP VSS sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XCBBHP tbhp bbhp cap_cmim w=13.5e-6 l=13.5e-6
CPBBHP bbhp VSS 8f
XBBBHP bbhp b_h_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBTBHP VDDD gbhp tbhp tbhp sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBGBHP gbhp pbhp tbhp tbhp sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBPBHP pbhp B_H VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBKBHP pbhp B_H bbhp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBQBHP pbhp gbhp bbhp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBIBHP VSHP gbhp bbhp VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBDBHP gbhp VDDD mbhp VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBEBHP mbhp b_h_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XSBHN bln gbhn VSHN VSS sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XCBBHN tbhn bbhn cap_cmim w=13.5e-6 l=13.5e-6
CPBBHN bbhn VSS 8f
XBBBHN bbhn b_h_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBTBHN VDDD gbhn tbhn tbhn sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBGBHN gbhn pbhn tbhn tbhn sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBPBHN pbhn B_H VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBKBHN pbhn B_H bbhn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBQBHN pbhn gbhn bbhn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBIBHN VSHN gbhn bbhn VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBDBHN gbhn VDDD mbhn VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBEBHN mbhn b_h_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XHBP3 brp b_hr OPIN VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XHBN3 brn b_hr OPIP VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Op-amp input equaliser
* Shorts the op-amp inputs while neither pair holds. Without it the input node carried about
* 0.16 % of the previous held value into the next hold, from the kick of the opening switches.
XEQ OPIP eq OPIN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Pair B reset to VCM
XRBP1 blp B_RST VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRBP2 blp b_rst_b VCM VDDD sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRBN1 bln B_RST VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRBN2 bln b_rst_b VCM VDDD sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

.ends sh_caps
