clkgen_timing: strobe position and non-overlap

.param tclk = 25n
vclk clks 0 pulse(0 {vddd} 0 50p 50p {tclk/2 - 50p} {tclk})
rclk clks clk 50
vddd vddd 0 {vddd}
vrst rstn 0 pwl(0 0 10n 0 10.1n {vddd})

* Sequencer stand-in: next phase one clock ahead
vn1 np1 0 pulse(0 {vddd} {0*tclk + 0.3n} 50p 50p {tclk - 50p} {4*tclk})
vn2 np2 0 pulse(0 {vddd} {1*tclk + 0.3n} 50p 50p {tclk - 50p} {4*tclk})
vn3 np3 0 pulse(0 {vddd} {2*tclk + 0.3n} 50p 50p {tclk - 50p} {4*tclk})
vn0 np0 0 pulse(0 {vddd} {3*tclk + 0.3n} 50p 50p {tclk - 50p} {4*tclk})

xck clk rstn np0 np1 np2 np3 s0 s1 s2 s3 even odd stb smp vddd 0 clkgen

* Loads: local inverters of the switch drivers, comparator clocks, wire
cs0 s0 0 40f
cs1 s1 0 40f
cs2 s2 0 40f
cs3 s3 0 40f
cev even 0 80f
cod odd 0 80f
cstb stb 0 250f
csmp smp 0 40f

.control
save v(vddd) v(clk) v(s0) v(s1) v(s2) v(s3) v(even) v(odd) v(stb) v(smp)
tran 20p 260n 0 50p
let half = v(vddd)[0] / 2
* second conversion: P1 starts at 125 ns
meas tran stb_rise when v(stb)=half rise=5
meas tran stb_fall when v(stb)=half fall=5
meas tran even_open when v(even)=half fall=2
meas tran odd_close when v(odd)=half rise=3
meas tran s0_open when v(s0)=half fall=1
meas tran s1_close when v(s1)=half rise=2
meas tran smp_fall when v(smp)=half fall=3
meas tran smp_rise when v(smp)=half rise=1 td=145n
let edge = 125e-9
let strobe_ns = (stb_rise - edge) * 1e9
let strobe_hold_ns = (stb_fall - 150e-9) * 1e9
let nonoverlap_ns = (odd_close - s0_open) * 1e9
let nonoverlap_even_ns = (odd_close - even_open) * 1e9
let sample_close_ns = (s1_close - edge) * 1e9
let hold_close_ns = (odd_close - edge) * 1e9
let smp_ns = (smp_fall - edge) * 1e9
* SMP returns the plates to VSH after the next edge, behind the tap opening
let smp_return_ns = (smp_rise - 150e-9) * 1e9
let smp_after_strobe_ns = (smp_rise - stb_fall) * 1e9
echo "strobe_ns = $&strobe_ns"
echo "strobe_hold_ns = $&strobe_hold_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_even_ns = $&nonoverlap_even_ns"
echo "hold_close_ns = $&hold_close_ns"
echo "sample_close_ns = $&sample_close_ns"
echo "smp_ns = $&smp_ns"
echo "smp_return_ns = $&smp_return_ns"
echo "smp_after_strobe_ns = $&smp_after_strobe_ns"
.endc
.end
