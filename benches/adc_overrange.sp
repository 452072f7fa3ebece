Inputs 50 mV beyond full scale on either side, converted by the whole core at TRIM = 16

* One warm-up conversion at 0 V, then -0.55 V and +0.55 V, timed as in adc_levels
.param fclk = 40e6
.param tclk = {1/fclk}
.param tend = {13*tclk + 3n}
.model tafcyc_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=300p

* the numerical settings of adc_levels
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
vin vin 0 pwl(0 0 {2.2*tclk} 0 {2.2*tclk+1n} -0.55 {6.2*tclk} -0.55 {6.2*tclk+1n} 0.55)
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

.save v(vin) v(dv) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.vshp) v(xadc.vshn) v(xadc.resp) v(xadc.resn)
.tran {tclk/50} {tend}

.control
run
set wr_singlescale
set wr_vecnames
linearize v(vin) v(dv) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata adc_overrange.txt v(vin) v(dv) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
