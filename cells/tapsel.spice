* tapsel: comparator word to one tap a side, and SEL[14:0] for the sequencer
.subckt tapsel OP0 OP1 OP2 OP3 OP4 OP5 OP6 OP7 OP8 OP9 OP10 OP11 OP12 OP13 ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 ON8 ON9 ON10 ON11 ON12 ON13 FORCE N2 N4 N6 N8 N10 N12 N14 N16 N18 N20 N22 N24 N26 N28 N30 BUSP BUSN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 VDDD VSS

* Level k is chosen when OP(k-2) and ON(k+1) are high and comparators k-1 and k
* disagree, which is the edge of the majority-of-three thermometer. Every term uses
* the rail that a resolved comparator drives high, and a comparator in reset drives
* neither rail, so EB(k) can only fall for the level of the final word, whatever
* order the comparators resolve in. No global valid gate is needed for that.
* Pull-down stacks are 1u for about 0.1 ns into the driver, pull-ups only restore
* EB in the reset and stay at 0.5u to keep the comparator load small.

* decoder, end levels
XME0P1 EB0 ON0 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME0P2 EB0 ON1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME0N1 EB0 ON0 E0X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME0N2 E0X ON1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME14P1 EB14 OP12 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME14P2 EB14 OP13 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME14N1 EB14 OP13 E14X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME14N2 E14X OP12 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* decoder, levels 1 to 13
XME1N1 EB1 OP0 E1A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME1N2 E1A ON1 E1X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME1N3 EB1 ON0 E1B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME1N4 E1B OP1 E1X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME1N5 E1X ON2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME1P1 E1Q OP0 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME1P2 E1Q ON1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME1P3 EB1 ON0 E1Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME1P4 EB1 OP1 E1Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME1P5 EB1 ON2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME2N1 EB2 OP1 E2A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME2N2 E2A ON2 E2X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME2N3 EB2 ON1 E2B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME2N4 E2B OP2 E2X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME2N5 E2X OP0 E2Y VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME2N6 E2Y ON3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME2P1 E2Q OP1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME2P2 E2Q ON2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME2P3 EB2 ON1 E2Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME2P4 EB2 OP2 E2Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME2P5 EB2 OP0 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME2P6 EB2 ON3 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME3N1 EB3 OP2 E3A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME3N2 E3A ON3 E3X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME3N3 EB3 ON2 E3B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME3N4 E3B OP3 E3X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME3N5 E3X OP1 E3Y VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME3N6 E3Y ON4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME3P1 E3Q OP2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME3P2 E3Q ON3 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME3P3 EB3 ON2 E3Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME3P4 EB3 OP3 E3Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME3P5 EB3 OP1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME3P6 EB3 ON4 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME4N1 EB4 OP3 E4A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME4N2 E4A ON4 E4X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME4N3 EB4 ON3 E4B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME4N4 E4B OP4 E4X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME4N5 E4X OP2 E4Y VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME4N6 E4Y ON5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME4P1 E4Q OP3 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME4P2 E4Q ON4 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME4P3 EB4 ON3 E4Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME4P4 EB4 OP4 E4Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME4P5 EB4 OP2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME4P6 EB4 ON5 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME5N1 EB5 OP4 E5A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME5N2 E5A ON5 E5X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME5N3 EB5 ON4 E5B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME5N4 E5B OP5 E5X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME5N5 E5X OP3 E5Y VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME5N6 E5Y ON6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME5P1 E5Q OP4 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME5P2 E5Q ON5 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME5P3 EB5 ON4 E5Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME5P4 EB5 OP5 E5Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME5P5 EB5 OP3 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME5P6 EB5 ON6 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME6N1 EB6 OP5 E6A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME6N2 E6A ON6 E6X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME6N3 EB6 ON5 E6B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME6N4 E6B OP6 E6X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME6N5 E6X OP4 E6Y VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME6N6 E6Y ON7 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME6P1 E6Q OP5 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME6P2 E6Q ON6 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME6P3 EB6 ON5 E6Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME6P4 EB6 OP6 E6Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME6P5 EB6 OP4 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME6P6 EB6 ON7 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME7N1 EB7 OP6 E7A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME7N2 E7A ON7 E7X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME7N3 EB7 ON6 E7B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME7N4 E7B OP7 E7X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME7N5 E7X OP5 E7Y VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME7N6 E7Y ON8 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME7P1 E7Q OP6 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME7P2 E7Q ON7 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME7P3 EB7 ON6 E7Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME7P4 EB7 OP7 E7Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME7P5 EB7 OP5 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME7P6 EB7 ON8 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME8N1 EB8 OP7 E8A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME8N2 E8A ON8 E8X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME8N3 EB8 ON7 E8B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME8N4 E8B OP8 E8X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME8N5 E8X OP6 E8Y VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME8N6 E8Y ON9 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME8P1 E8Q OP7 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME8P2 E8Q ON8 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME8P3 EB8 ON7 E8Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME8P4 EB8 OP8 E8Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME8P5 EB8 OP6 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME8P6 EB8 ON9 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME9N1 EB9 OP8 E9A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME9N2 E9A ON9 E9X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME9N3 EB9 ON8 E9B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME9N4 E9B OP9 E9X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME9N5 E9X OP7 E9Y VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME9N6 E9Y ON10 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME9P1 E9Q OP8 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME9P2 E9Q ON9 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME9P3 EB9 ON8 E9Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME9P4 EB9 OP9 E9Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME9P5 EB9 OP7 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME9P6 EB9 ON10 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME10N1 EB10 OP9 E10A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME10N2 E10A ON10 E10X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME10N3 EB10 ON9 E10B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME10N4 E10B OP10 E10X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME10N5 E10X OP8 E10Y VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME10N6 E10Y ON11 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME10P1 E10Q OP9 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME10P2 E10Q ON10 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME10P3 EB10 ON9 E10Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME10P4 EB10 OP10 E10Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME10P5 EB10 OP8 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME10P6 EB10 ON11 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME11N1 EB11 OP10 E11A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME11N2 E11A ON11 E11X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME11N3 EB11 ON10 E11B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME11N4 E11B OP11 E11X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME11N5 E11X OP9 E11Y VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME11N6 E11Y ON12 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME11P1 E11Q OP10 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME11P2 E11Q ON11 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME11P3 EB11 ON10 E11Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME11P4 EB11 OP11 E11Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME11P5 EB11 OP9 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME11P6 EB11 ON12 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME12N1 EB12 OP11 E12A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME12N2 E12A ON12 E12X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME12N3 EB12 ON11 E12B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME12N4 E12B OP12 E12X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME12N5 E12X OP10 E12Y VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME12N6 E12Y ON13 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME12P1 E12Q OP11 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME12P2 E12Q ON12 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME12P3 EB12 ON11 E12Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME12P4 EB12 OP12 E12Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME12P5 EB12 OP10 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME12P6 EB12 ON13 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME13N1 EB13 OP12 E13A VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME13N2 E13A ON13 E13X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME13N3 EB13 ON12 E13B VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME13N4 E13B OP13 E13X VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME13N5 E13X OP11 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XME13P1 E13Q OP12 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME13P2 E13Q ON13 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME13P3 EB13 ON12 E13Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME13P4 EB13 OP13 E13Q VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XME13P5 EB13 OP11 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* tap drivers
* GN(k) is a NOR of EB(k) and FORCE whose FORCE PMOS is shared by all fourteen
* levels at RUN, since only one level switches at a time. RUN is pulled low with
* FORCE, so its charge cannot lift a GN when that level is decided. GN drives two
* 6u NMOS switches and the GP inverter, about 30 fF, and GP two 12u PMOS switches.
* FORCE is not latched here, so it must only change while the comparators are
* reset. A change during a word swaps the closed tap.
XMRUN RUN FORCE VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMRUNN RUN FORCE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMG0P GN0 EB0 RUN VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG0N GN0 EB0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMG0F GN0 FORCE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG1P GN1 EB1 RUN VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG1N GN1 EB1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMG1F GN1 FORCE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG2P GN2 EB2 RUN VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG2N GN2 EB2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMG2F GN2 FORCE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG3P GN3 EB3 RUN VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG3N GN3 EB3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMG3F GN3 FORCE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG4P GN4 EB4 RUN VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG4N GN4 EB4 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMG4F GN4 FORCE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG5P GN5 EB5 RUN VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG5N GN5 EB5 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMG5F GN5 FORCE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG6P GN6 EB6 RUN VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG6N GN6 EB6 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMG6F GN6 FORCE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG8P GN8 EB8 RUN VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG8N GN8 EB8 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMG8F GN8 FORCE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG9P GN9 EB9 RUN VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG9N GN9 EB9 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMG9F GN9 FORCE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG10P GN10 EB10 RUN VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG10N GN10 EB10 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMG10F GN10 FORCE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG11P GN11 EB11 RUN VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG11N GN11 EB11 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMG11F GN11 FORCE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG12P GN12 EB12 RUN VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG12N GN12 EB12 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMG12F GN12 FORCE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG13P GN13 EB13 RUN VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG13N GN13 EB13 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMG13F GN13 FORCE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMG14P GN14 EB14 RUN VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG14N GN14 EB14 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMG14F GN14 FORCE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* The mid tap closes on its own level, or with FORCE on any level through DONE.
* GN7 = NAND(EB7, MIDX) with MIDX = NOT(FORCE and DONE), so without FORCE it is one
* gate like the rest.
XMMXP1 MIDX FORCE VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMMXP2 MXQ1 DONE0 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMMXP3 MXQ2 DONE1 MXQ1 VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMMXP4 MIDX DONE2 MXQ2 VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMMXN1 MIDX FORCE MXS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMMXN2 MXS DONE0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMMXN3 MXS DONE1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMMXN4 MXS DONE2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMG7P1 GN7 EB7 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG7P2 GN7 MIDX VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMG7N1 GN7 EB7 G7S VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMG7N2 G7S MIDX VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* PMOS switch drivers
XMH0P GP0 GN0 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMH0N GP0 GN0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMH1P GP1 GN1 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMH1N GP1 GN1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMH2P GP2 GN2 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMH2N GP2 GN2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMH3P GP3 GN3 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMH3N GP3 GN3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMH4P GP4 GN4 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMH4N GP4 GN4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMH5P GP5 GN5 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMH5N GP5 GN5 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMH6P GP6 GN6 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMH6N GP6 GN6 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMH7P GP7 GN7 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMH7N GP7 GN7 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMH8P GP8 GN8 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMH8N GP8 GN8 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMH9P GP9 GN9 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMH9N GP9 GN9 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMH10P GP10 GN10 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMH10N GP10 GN10 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMH11P GP11 GN11 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMH11N GP11 GN11 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMH12P GP12 GN12 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMH12N GP12 GN12 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMH13P GP13 GN13 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMH13N GP13 GN13 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMH14P GP14 GN14 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMH14N GP14 GN14 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* decision made
* DONE0 to DONE2 are wired ORs of five levels each, split to keep the forced mid
* tap within about 0.1 ns of a decided one. Comparator 7 pulls them down through
* RSTD while it is reset. The 0.8u pull-downs stay well below the 3u pull-ups,
* because RSTD can still be high for a moment after a level far from comparator 7
* has pulled DONE up. The forced tap opens about 0.7 ns after the reset at slow,
* against 0.25 ns for a decided tap.
XMD0 DONE0 EB0 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD1 DONE0 EB1 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD2 DONE0 EB2 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD3 DONE0 EB3 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD4 DONE0 EB4 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD5 DONE1 EB5 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD6 DONE1 EB6 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD7 DONE1 EB7 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD8 DONE1 EB8 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD9 DONE1 EB9 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD10 DONE2 EB10 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD11 DONE2 EB11 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD12 DONE2 EB12 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD13 DONE2 EB13 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD14 DONE2 EB14 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMDR0 DONE0 RSTD VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMDR1 DONE1 RSTD VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMDR2 DONE2 RSTD VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMR1 RSTX OP7 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR2 RSTD ON7 RSTX VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR3 RSTD OP7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMR4 RSTD ON7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* SEL clear pulse, about three slow inverter delays after DONE rises
XMC1P C1X DONE0 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMC2P C1Y DONE1 C1X VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMC3P DONEB DONE2 C1Y VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMC1N DONEB DONE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC2N DONEB DONE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC3N DONEB DONE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC4P DL1 DONEB VDDD VDDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC4N DL1 DONEB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMC5P DL2 DL1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC5N DL2 DL1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMC6P DL3 DL2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC6N DL3 DL2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMC7P CLRX DONEB VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMC8P CLR DL3 CLRX VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMC7N CLR DONEB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMC8N CLR DL3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* SEL latches
* EB(k) sets SEL(k), and the pulse clears every SEL whose EB is high, so the set
* and clear paths never fight. The keeper feedback is 0.3u/1u so that both win
* against it at slow. SEL then holds through the reset until the next word.
XMS0S SEL0 EB0 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS0C SEL0 CLR S0X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS0E S0X EB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS0IP SB0 SEL0 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS0IN SB0 SEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS0KP SEL0 SB0 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS0KN SEL0 SB0 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS1S SEL1 EB1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS1C SEL1 CLR S1X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS1E S1X EB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS1IP SB1 SEL1 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS1IN SB1 SEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS1KP SEL1 SB1 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS1KN SEL1 SB1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS2S SEL2 EB2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS2C SEL2 CLR S2X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS2E S2X EB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS2IP SB2 SEL2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS2IN SB2 SEL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS2KP SEL2 SB2 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS2KN SEL2 SB2 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS3S SEL3 EB3 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS3C SEL3 CLR S3X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS3E S3X EB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS3IP SB3 SEL3 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS3IN SB3 SEL3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS3KP SEL3 SB3 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS3KN SEL3 SB3 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS4S SEL4 EB4 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS4C SEL4 CLR S4X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS4E S4X EB4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS4IP SB4 SEL4 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS4IN SB4 SEL4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS4KP SEL4 SB4 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS4KN SEL4 SB4 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS5S SEL5 EB5 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS5C SEL5 CLR S5X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS5E S5X EB5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS5IP SB5 SEL5 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS5IN SB5 SEL5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS5KP SEL5 SB5 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS5KN SEL5 SB5 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS6S SEL6 EB6 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS6C SEL6 CLR S6X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS6E S6X EB6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS6IP SB6 SEL6 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS6IN SB6 SEL6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS6KP SEL6 SB6 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS6KN SEL6 SB6 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS7S SEL7 EB7 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS7C SEL7 CLR S7X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS7E S7X EB7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS7IP SB7 SEL7 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS7IN SB7 SEL7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS7KP SEL7 SB7 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS7KN SEL7 SB7 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS8S SEL8 EB8 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS8C SEL8 CLR S8X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS8E S8X EB8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS8IP SB8 SEL8 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS8IN SB8 SEL8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS8KP SEL8 SB8 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS8KN SEL8 SB8 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS9S SEL9 EB9 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS9C SEL9 CLR S9X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS9E S9X EB9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS9IP SB9 SEL9 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS9IN SB9 SEL9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS9KP SEL9 SB9 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS9KN SEL9 SB9 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS10S SEL10 EB10 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS10C SEL10 CLR S10X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS10E S10X EB10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS10IP SB10 SEL10 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS10IN SB10 SEL10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS10KP SEL10 SB10 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS10KN SEL10 SB10 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS11S SEL11 EB11 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS11C SEL11 CLR S11X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS11E S11X EB11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS11IP SB11 SEL11 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS11IN SB11 SEL11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS11KP SEL11 SB11 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS11KN SEL11 SB11 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS12S SEL12 EB12 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS12C SEL12 CLR S12X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS12E S12X EB12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS12IP SB12 SEL12 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS12IN SB12 SEL12 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS12KP SEL12 SB12 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS12KN SEL12 SB12 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS13S SEL13 EB13 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS13C SEL13 CLR S13X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS13E S13X EB13 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS13IP SB13 SEL13 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS13IN SB13 SEL13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS13KP SEL13 SB13 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS13KN SEL13 SB13 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS14S SEL14 EB14 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS14C SEL14 CLR S14X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS14E S14X EB14 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS14IP SB14 SEL14 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS14IN SB14 SEL14 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS14KP SEL14 SB14 VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS14KN SEL14 SB14 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* tap switches
* Both devices sit near threshold at a 0.6 V tap with 1.08 V, so the widths are set
* for about 1 kOhm there at slow. Level k puts node 2 + 2k on BUSP and 30 - 2k on BUSN.
XMSWNP0 BUSP GN0 N2 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPP0 BUSP GP0 N2 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNN0 BUSN GN0 N30 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPN0 BUSN GP0 N30 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNP1 BUSP GN1 N4 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPP1 BUSP GP1 N4 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNN1 BUSN GN1 N28 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPN1 BUSN GP1 N28 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNP2 BUSP GN2 N6 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPP2 BUSP GP2 N6 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNN2 BUSN GN2 N26 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPN2 BUSN GP2 N26 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNP3 BUSP GN3 N8 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPP3 BUSP GP3 N8 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNN3 BUSN GN3 N24 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPN3 BUSN GP3 N24 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNP4 BUSP GN4 N10 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPP4 BUSP GP4 N10 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNN4 BUSN GN4 N22 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPN4 BUSN GP4 N22 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNP5 BUSP GN5 N12 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPP5 BUSP GP5 N12 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNN5 BUSN GN5 N20 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPN5 BUSN GP5 N20 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNP6 BUSP GN6 N14 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPP6 BUSP GP6 N14 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNN6 BUSN GN6 N18 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPN6 BUSN GP6 N18 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNP7 BUSP GN7 N16 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPP7 BUSP GP7 N16 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNN7 BUSN GN7 N16 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPN7 BUSN GP7 N16 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNP8 BUSP GN8 N18 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPP8 BUSP GP8 N18 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNN8 BUSN GN8 N14 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPN8 BUSN GP8 N14 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNP9 BUSP GN9 N20 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPP9 BUSP GP9 N20 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNN9 BUSN GN9 N12 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPN9 BUSN GP9 N12 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNP10 BUSP GN10 N22 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPP10 BUSP GP10 N22 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNN10 BUSN GN10 N10 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPN10 BUSN GP10 N10 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNP11 BUSP GN11 N24 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPP11 BUSP GP11 N24 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNN11 BUSN GN11 N8 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPN11 BUSN GP11 N8 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNP12 BUSP GN12 N26 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPP12 BUSP GP12 N26 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNN12 BUSN GN12 N6 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPN12 BUSN GP12 N6 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNP13 BUSP GN13 N28 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPP13 BUSP GP13 N28 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNN13 BUSN GN13 N4 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPN13 BUSN GP13 N4 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNP14 BUSP GN14 N30 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPP14 BUSP GP14 N30 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u
XMSWNN14 BUSN GN14 N2 VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XMSWPN14 BUSN GP14 N2 VDDD sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u

* wire estimates
CWGN0 GN0 VSS 5f
CWGP0 GP0 VSS 5f
CWGN1 GN1 VSS 5f
CWGP1 GP1 VSS 5f
CWGN2 GN2 VSS 5f
CWGP2 GP2 VSS 5f
CWGN3 GN3 VSS 5f
CWGP3 GP3 VSS 5f
CWGN4 GN4 VSS 5f
CWGP4 GP4 VSS 5f
CWGN5 GN5 VSS 5f
CWGP5 GP5 VSS 5f
CWGN6 GN6 VSS 5f
CWGP6 GP6 VSS 5f
CWGN7 GN7 VSS 5f
CWGP7 GP7 VSS 5f
CWGN8 GN8 VSS 5f
CWGP8 GP8 VSS 5f
CWGN9 GN9 VSS 5f
CWGP9 GP9 VSS 5f
CWGN10 GN10 VSS 5f
CWGP10 GP10 VSS 5f
CWGN11 GN11 VSS 5f
CWGP11 GP11 VSS 5f
CWGN12 GN12 VSS 5f
CWGP12 GP12 VSS 5f
CWGN13 GN13 VSS 5f
CWGP13 GP13 VSS 5f
CWGN14 GN14 VSS 5f
CWGP14 GP14 VSS 5f
CWSEL0 SEL0 VSS 10f
CWSEL1 SEL1 VSS 10f
CWSEL2 SEL2 VSS 10f
CWSEL3 SEL3 VSS 10f
CWSEL4 SEL4 VSS 10f
CWSEL5 SEL5 VSS 10f
CWSEL6 SEL6 VSS 10f
CWSEL7 SEL7 VSS 10f
CWSEL8 SEL8 VSS 10f
CWSEL9 SEL9 VSS 10f
CWSEL10 SEL10 VSS 10f
CWSEL11 SEL11 VSS 10f
CWSEL12 SEL12 VSS 10f
CWSEL13 SEL13 VSS 10f
CWSEL14 SEL14 VSS 10f
CWDONE0 DONE0 VSS 4.0f
CWDONE1 DONE1 VSS 4.0f
CWDONE2 DONE2 VSS 4.0f
CWCLR CLR VSS 10f
CWRUN RUN VSS 10f
CWP BUSP VSS 20f
CWN BUSN VSS 20f
.ends tapsel
