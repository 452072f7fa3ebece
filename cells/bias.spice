* bias: constant-gm reference with start-up, branch currents and VCMI
.subckt bias IBO IBR VCMI VDDA VSS

* Core: beta multiplier, K = 4, I = 1/(beta Rs^2) at K = 4, 10 uA
* L = 2u on every device for output resistance and matching
XN1 VN VN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN2 VP VN VS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN3 VP VN VS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN4 VP VN VS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN5 VP VN VS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Rs sets gm of XN1 to about 1/Rs
XRS VS VSS VSS rppd w=1u l=46u b=0
XP1 VN VP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XP2 VP VP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* Start-up: pulls VP down while VN is low, then shuts off
XS1 SU VN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS2 SU VSS VDDA VDDA sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
XS3 VP SU VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Branch currents sourced into the blocks
XPO IBO VP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XPR IBR VP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* VCMI: about a fifth of the supply, decoupled
XRA VDDA VM1 VSS rppd w=0.5u l=20u b=0
XRB VM1 VCMI VSS rppd w=0.5u l=20u b=0
XRC VCMI VSS VSS rppd w=0.5u l=10.5u b=0
XCD VCMI VSS cap_cmim w=40u l=40u
.ends bias
