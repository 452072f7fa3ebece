Test-mode trim search on the whole core

* tafcyc.trim_testmode runs this deck in ngspice's pipe mode. It stops the transient before every
* conversion, moves the input, the trim pins, TEST and the reference with alter, and resumes, so
* that the whole search is one transient from one operating point.
.param tclk = {1/fclk}
.model tafcyc_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=300p
* the numerical settings of adc_levels
.option klu reltol=1e-3 vntol=1e-5 abstol=1e-10 method=gear chgtol=1e-13

* 1 GOhm from every node to ground gives the charge-held nodes a DC path for the operating point
.option rshunt=1e9

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Reference from the tester, swapped for the second polarity
vrefp vrefp_s 0 0.85
vrefn vrefn_s 0 0.35
rrefp vrefp_s vrefp 5
rrefn vrefn_s vrefn 5

* Input: a DC level that the tester moves between conversions, through a 1 ns filter and 50 Ohm
vin vin_s 0 0
rfilter vin_s vin 1k
cfilter vin 0 1p
bvinp vinp_s 0 v = 0.6 + v(vin)/2
bvinn vinn_s 0 v = 0.6 - v(vin)/2
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* Clock and reset
vclk clk_s 0 pulse(0 {vddd} 0 100p 100p {tclk/2 - 100p} {tclk})
rclk clk_s clk 50
vrstn rstn_s 0 pwl(0 0 {0.4*tclk} 0 {0.4*tclk + 100p} {vddd})
rrstn rstn_s rstn 1k

* Test mode and trim pins, set by the tester through 1 kOhm
vtest test_s 0 {vddd}
rtest test_s test 1k
vtrim4 trim4_s 0 {vddd}
vtrim3 trim3_s 0 0
vtrim2 trim2_s 0 0
vtrim1 trim1_s 0 0
vtrim0 trim0_s 0 0
rtrim4 trim4_s trim4 1k
rtrim3 trim3_s trim3 1k
rtrim2 trim2_s trim2 1k
rtrim1 trim1_s trim1 1k
rtrim0 trim0_s trim0 1k

.include $ROOT/cells/tafcyc.spice
xadc vinp vinn vrefp vrefn clk rstn test trim4 trim3 trim2 trim1 trim0
+ d8 d7 d6 d5 d4 d3 d2 d1 d0 dv vdda vddd 0 tafcyc

* Output pads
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

* The tester reads the pins, and the held S/H output and the tap bus for its seeds
.save v(vin) v(dv) v(d1) v(d0) v(xadc.vshp) v(xadc.vshn) v(xadc.botp) v(xadc.botn)
+ v(xadc.stb) v(xadc.op7) v(xadc.xcomp7.pa) v(xadc.xcomp7.qa)
.end
