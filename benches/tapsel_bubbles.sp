* tapsel_bubbles: one comparator word a slot into the tap selector

* Bit s of op<i> is comparator i's decision in slot s (1 drives OP, 0 drives ON), and
* bit s of force holds FORCE high through slot s. Within a slot both rails stay low
* until word_at, which is the comparators' reset, and comparator i resolves a further
* skew times 0, 3, 2 or 1 later, so that any four neighbours resolve out of order.
.param slots = 17
.param slot = 6n
.param word_at = 1n
.param edge = 50p
.param skew = 0.2n
.param op0 = 0
.param op1 = 0
.param op2 = 0
.param op3 = 0
.param op4 = 0
.param op5 = 0
.param op6 = 0
.param op7 = 0
.param op8 = 0
.param op9 = 0
.param op10 = 0
.param op11 = 0
.param op12 = 0
.param op13 = 0
.param force = 0

* slot arithmetic
.func slotof(t) {floor(t/slot)}
.func bit(p, t) {floor(p/pow(2, slotof(t))) - 2*floor(p/pow(2, slotof(t) + 1))}
.func within(t) {t - slot*slotof(t)}
.func up(t, d) {min(1, max(0, (within(t) - word_at - d)/edge)) * min(1, max(0, (slot - within(t))/edge))}
.func held(t) {min(1, max(0, within(t)/edge)) * min(1, max(0, (slot - within(t))/edge))}

* supplies and reference
VDDD vddd 0 {vddd}
VREFP vrefp 0 0.85
VREFN vrefn 0 0.35
Xladder vrefp vrefn n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16
+ n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 ladder

* comparator outputs through their driver resistance
BOP0 sop0 0 V = {vddd} * bit({op0}, time) * up(time, 0*skew)
BON0 son0 0 V = {vddd} * (1 - bit({op0}, time)) * up(time, 0*skew)
BOP1 sop1 0 V = {vddd} * bit({op1}, time) * up(time, 3*skew)
BON1 son1 0 V = {vddd} * (1 - bit({op1}, time)) * up(time, 3*skew)
BOP2 sop2 0 V = {vddd} * bit({op2}, time) * up(time, 2*skew)
BON2 son2 0 V = {vddd} * (1 - bit({op2}, time)) * up(time, 2*skew)
BOP3 sop3 0 V = {vddd} * bit({op3}, time) * up(time, 1*skew)
BON3 son3 0 V = {vddd} * (1 - bit({op3}, time)) * up(time, 1*skew)
BOP4 sop4 0 V = {vddd} * bit({op4}, time) * up(time, 0*skew)
BON4 son4 0 V = {vddd} * (1 - bit({op4}, time)) * up(time, 0*skew)
BOP5 sop5 0 V = {vddd} * bit({op5}, time) * up(time, 3*skew)
BON5 son5 0 V = {vddd} * (1 - bit({op5}, time)) * up(time, 3*skew)
BOP6 sop6 0 V = {vddd} * bit({op6}, time) * up(time, 2*skew)
BON6 son6 0 V = {vddd} * (1 - bit({op6}, time)) * up(time, 2*skew)
BOP7 sop7 0 V = {vddd} * bit({op7}, time) * up(time, 1*skew)
BON7 son7 0 V = {vddd} * (1 - bit({op7}, time)) * up(time, 1*skew)
BOP8 sop8 0 V = {vddd} * bit({op8}, time) * up(time, 0*skew)
BON8 son8 0 V = {vddd} * (1 - bit({op8}, time)) * up(time, 0*skew)
BOP9 sop9 0 V = {vddd} * bit({op9}, time) * up(time, 3*skew)
BON9 son9 0 V = {vddd} * (1 - bit({op9}, time)) * up(time, 3*skew)
BOP10 sop10 0 V = {vddd} * bit({op10}, time) * up(time, 2*skew)
BON10 son10 0 V = {vddd} * (1 - bit({op10}, time)) * up(time, 2*skew)
BOP11 sop11 0 V = {vddd} * bit({op11}, time) * up(time, 1*skew)
BON11 son11 0 V = {vddd} * (1 - bit({op11}, time)) * up(time, 1*skew)
BOP12 sop12 0 V = {vddd} * bit({op12}, time) * up(time, 0*skew)
BON12 son12 0 V = {vddd} * (1 - bit({op12}, time)) * up(time, 0*skew)
BOP13 sop13 0 V = {vddd} * bit({op13}, time) * up(time, 3*skew)
BON13 son13 0 V = {vddd} * (1 - bit({op13}, time)) * up(time, 3*skew)
ROP0 sop0 op0 200
RON0 son0 on0 200
ROP1 sop1 op1 200
RON1 son1 on1 200
ROP2 sop2 op2 200
RON2 son2 on2 200
ROP3 sop3 op3 200
RON3 son3 on3 200
ROP4 sop4 op4 200
RON4 son4 on4 200
ROP5 sop5 op5 200
RON5 son5 on5 200
ROP6 sop6 op6 200
RON6 son6 on6 200
ROP7 sop7 op7 200
RON7 son7 on7 200
ROP8 sop8 op8 200
RON8 son8 on8 200
ROP9 sop9 op9 200
RON9 son9 on9 200
ROP10 sop10 op10 200
RON10 son10 on10 200
ROP11 sop11 op11 200
RON11 son11 on11 200
ROP12 sop12 op12 200
RON12 son12 on12 200
ROP13 sop13 op13 200
RON13 son13 on13 200

* FORCE, moved at the start of a slot while every comparator is reset
BFORCE sforce 0 V = {vddd} * bit({force}, time) * held(time)
RFORCE sforce force 200

* coupling capacitors as a plain load
CBUSP busp 0 0.5p
CBUSN busn 0 0.5p

Xdut op0 op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13
+ force n2 n4 n6 n8 n10 n12 n14 n16 n18 n20 n22 n24 n26 n28 n30 busp busn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 vddd 0 tapsel

.save v(busp) v(busn)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14)
+ v(xdut.gn0) v(xdut.gp0) v(xdut.gn14) v(xdut.gp14) v(xdut.sg7)
+ v(xdut.sgp1) v(xdut.sgp2) v(xdut.sgp3) v(xdut.sgp4) v(xdut.sgp5) v(xdut.sgp6)
+ v(xdut.sgp8) v(xdut.sgp9) v(xdut.sgp10) v(xdut.sgp11) v(xdut.sgp12) v(xdut.sgp13)
+ v(xdut.sgn1) v(xdut.sgn2) v(xdut.sgn3) v(xdut.sgn4) v(xdut.sgn5) v(xdut.sgn6)
+ v(xdut.sgn8) v(xdut.sgn9) v(xdut.sgn10) v(xdut.sgn11) v(xdut.sgn12) v(xdut.sgn13)
.tran 20p {slots*slot} 0 20p

.control
set wr_singlescale
set wr_vecnames
run
wrdata tapsel_bubbles.txt all
.endc
.end
