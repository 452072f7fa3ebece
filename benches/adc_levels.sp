Eight of the sixteen levels converted by the whole core at TRIM = 16

* tafcyc.adc_levels runs this deck twice side by side, with first = 0 and first = 8, and sets fclk.
* Conversion n tracks from (1 + 4n) tclk and its code appears at (5 + 4n) tclk. One warm-up
* conversion at 0 V comes first, and level first + k is converted in conversion k + 1. Each level
* is applied in P1 of the conversion before its own, after the S/H has let go of the previous one.
.param tclk = {1/fclk}
.param tend = {37*tclk + 3n}
.func centre(v) {(floor(v*512 + 0.25) + 0.25)/512}
.func level(k) {centre(-0.499 + k*0.998/15)}
.model tafcyc_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=300p

* KLU factors the matrix of the whole core several times faster than the default solver, and
* reltol = 1e-3 halves the time steps. chgtol = 0.1 pC takes another third off, since most time
* points went to the truncation error of tiny device charges, and moves held values by at most
* 55 uV at the input with the same codes. With it the trapezoidal rule stopped twice at slow on a
* time step too small, and gear did not.
.option klu reltol=1e-3 vntol=1e-5 abstol=1e-10 method=gear chgtol=1e-13

* Every node gets 1 GOhm to ground, so the plates and op-amp inputs that only charge holds have a
* DC path and the operating point converges without ngspice's transient fallback. The leak moves a
* held S/H output by about 15 uV in a phase.
.option rshunt=1e9

* Supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp vrefp_s 0 0.85
vrefn vrefn_s 0 0.35
rrefp vrefp_s vrefp 5
rrefn vrefn_s vrefn 5

* Input from 50 Ohm a pin, 1 ns edges
vin vin 0 pwl(
+ 0 0 {2.2*tclk} 0 {2.2*tclk+1n} {level(first + 0)}
+ {6.2*tclk} {level(first + 0)} {6.2*tclk+1n} {level(first + 1)}
+ {10.2*tclk} {level(first + 1)} {10.2*tclk+1n} {level(first + 2)}
+ {14.2*tclk} {level(first + 2)} {14.2*tclk+1n} {level(first + 3)}
+ {18.2*tclk} {level(first + 3)} {18.2*tclk+1n} {level(first + 4)}
+ {22.2*tclk} {level(first + 4)} {22.2*tclk+1n} {level(first + 5)}
+ {26.2*tclk} {level(first + 5)} {26.2*tclk+1n} {level(first + 6)}
+ {30.2*tclk} {level(first + 6)} {30.2*tclk+1n} {level(first + 7)})
bvinp vinp_s 0 v = 0.6 + v(vin)/2
bvinn vinn_s 0 v = 0.6 - v(vin)/2
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* Clock, reset and static controls
vclk clk_s 0 pulse(0 {vddd} 0 100p 100p {tclk/2 - 100p} {tclk})
rclk clk_s clk 50
vrstn rstn_s 0 pwl(0 0 {0.4*tclk} 0 {0.4*tclk + 100p} {vddd})
rrstn rstn_s rstn 1k
rtest test 0 1k
rtrim4 trim4 vddd 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* The clock period as a node, for the measures below
vperiod period 0 {tclk}

.include $ROOT/cells/tafcyc.spice
xadc vinp vinn vrefp vrefn clk rstn test trim4 trim3 trim2 trim1 trim0
+ d8 d7 d6 d5 d4 d3 d2 d1 d0 dv vdda vddd 0 tafcyc

* Output pads: a few gate loads a bit
cd8 d8 0 10f
cd7 d7 0 10f
cd6 d6 0 10f
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
cdv dv 0 10f

.save v(period) v(vdda) v(vddd) v(vin) v(dv) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ i(vdda) i(vddd) i(vrefp) i(vrefn) v(xadc.vshp) v(xadc.vshn) v(xadc.resp) v(xadc.resn)
.tran {tclk/50} {tend}

.control
run
* Power over the eight level conversions
let t_first = 5*v(period)[0]
let t_last = 37*v(period)[0]
meas tran i_vdda avg i(vdda) from=$&t_first to=$&t_last
meas tran i_vddd avg i(vddd) from=$&t_first to=$&t_last
meas tran i_vrefp avg i(vrefp) from=$&t_first to=$&t_last
meas tran i_vrefn avg i(vrefn) from=$&t_first to=$&t_last
let analog_mw = -1e3*i_vdda*v(vdda)[0]
let digital_mw = -1e3*i_vddd*v(vddd)[0]
let reference_mw = -1e3*(i_vrefp*0.85 + i_vrefn*0.35)
let power_mw = analog_mw + digital_mw + reference_mw
print analog_mw digital_mw reference_mw power_mw
set wr_singlescale
set wr_vecnames
linearize v(vin) v(dv) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata adc_levels.txt v(vin) v(dv) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
