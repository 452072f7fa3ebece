* ladder
.subckt ladder VREFP VREFN N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 N17 N18 N19 N20 N21 N22 N23 N24 N25 N26 N27 N28 N29 N30 N31
* 32 equal rppd segments of 5u x 1.1u, about 71 ohm each, 2.27 kOhm in all at tt (2.09 at fast, 2.46 at slow)
* A low total keeps the taps quick to recover after the plates and the bootstraps draw charge.
* The port list has no ground, so the substrate terminal and the wire estimates go to node 0.

* segments
XR0 N1 VREFN 0 rppd w=5u l=1.1u b=0
XR1 N2 N1 0 rppd w=5u l=1.1u b=0
XR2 N3 N2 0 rppd w=5u l=1.1u b=0
XR3 N4 N3 0 rppd w=5u l=1.1u b=0
XR4 N5 N4 0 rppd w=5u l=1.1u b=0
XR5 N6 N5 0 rppd w=5u l=1.1u b=0
XR6 N7 N6 0 rppd w=5u l=1.1u b=0
XR7 N8 N7 0 rppd w=5u l=1.1u b=0
XR8 N9 N8 0 rppd w=5u l=1.1u b=0
XR9 N10 N9 0 rppd w=5u l=1.1u b=0
XR10 N11 N10 0 rppd w=5u l=1.1u b=0
XR11 N12 N11 0 rppd w=5u l=1.1u b=0
XR12 N13 N12 0 rppd w=5u l=1.1u b=0
XR13 N14 N13 0 rppd w=5u l=1.1u b=0
XR14 N15 N14 0 rppd w=5u l=1.1u b=0
XR15 N16 N15 0 rppd w=5u l=1.1u b=0
XR16 N17 N16 0 rppd w=5u l=1.1u b=0
XR17 N18 N17 0 rppd w=5u l=1.1u b=0
XR18 N19 N18 0 rppd w=5u l=1.1u b=0
XR19 N20 N19 0 rppd w=5u l=1.1u b=0
XR20 N21 N20 0 rppd w=5u l=1.1u b=0
XR21 N22 N21 0 rppd w=5u l=1.1u b=0
XR22 N23 N22 0 rppd w=5u l=1.1u b=0
XR23 N24 N23 0 rppd w=5u l=1.1u b=0
XR24 N25 N24 0 rppd w=5u l=1.1u b=0
XR25 N26 N25 0 rppd w=5u l=1.1u b=0
XR26 N27 N26 0 rppd w=5u l=1.1u b=0
XR27 N28 N27 0 rppd w=5u l=1.1u b=0
XR28 N29 N28 0 rppd w=5u l=1.1u b=0
XR29 N30 N29 0 rppd w=5u l=1.1u b=0
XR30 N31 N30 0 rppd w=5u l=1.1u b=0
XR31 VREFP N31 0 rppd w=5u l=1.1u b=0

* tap wires to the comparators and the tap switches (estimate)
CW1 N1 0 10f
CW2 N2 0 10f
CW3 N3 0 10f
CW4 N4 0 10f
CW5 N5 0 10f
CW6 N6 0 10f
CW7 N7 0 10f
CW8 N8 0 10f
CW9 N9 0 10f
CW10 N10 0 10f
CW11 N11 0 10f
CW12 N12 0 10f
CW13 N13 0 10f
CW14 N14 0 10f
CW15 N15 0 10f
CW16 N16 0 10f
CW17 N17 0 10f
CW18 N18 0 10f
CW19 N19 0 10f
CW20 N20 0 10f
CW21 N21 0 10f
CW22 N22 0 10f
CW23 N23 0 10f
CW24 N24 0 10f
CW25 N25 0 10f
CW26 N26 0 10f
CW27 N27 0 10f
CW28 N28 0 10f
CW29 N29 0 10f
CW30 N30 0 10f
CW31 N31 0 10f
.ends ladder
