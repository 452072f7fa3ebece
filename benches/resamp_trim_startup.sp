resamp_trim_startup: the servo and replica bias of the residue amplifier from a supply ramp

* IBN comes from a PMOS mirror as in the bias cell, whose own reference is already up
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vbias vbias 0 {vdd}
ibref ibref 0 10u
xib1 ibref ibref vbias vbias sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xib2 ibn ibref vdda vdda sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* references, S/H output at its common mode, code 16, gates held and plates tracking
vcmr vcmr 0 0.50625
vsh vshs 0 0.6
rshp vshs vshp 100
rshn vshs vshn 100
rt4 vddd t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
rsmp vddd smp 200
cbusp botp 0 120f
cbusn botn 0 120f

xdut vshp vshn botp botn outp outn t4 t3 t2 t1 t0 smp vcmr ibn vddd vdda 0 resamp

* the S/H pair as a load
cwp outp 0 0.52p
cwn outn 0 0.52p

.save i(vdda)
.tran 1n 10u 0 2n uic
.control
run
meas tran idd_final avg i(vdda) from=9.5u to=10u
meas tran idd_early avg i(vdda) from=7.5u to=8u
let threshold = 0.98*idd_final
meas tran t_up when i(vdda)=$&threshold cross=last
let startup_us = t_up*1e6 - 1
let current_drift_pct = 100*(idd_early/idd_final - 1)
print startup_us current_drift_pct
.endc
.end
