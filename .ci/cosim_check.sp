d_cosim check: the sequencer in Icarus counts four phases a conversion
.model sequencer d_cosim simulation="ivlng" sim_args=["build/sequencer.vvp"] delay=300p
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p
vclk clk 0 pulse(0 1.2 0 100p 100p 12.4n 25n)
vrstn rstn 0 pwl(0 0 10n 0 10.1n 1.2)
vlow low 0 0
ain [clk rstn low low low low low low low low low low low low low low low low low low low low low low]
+ [d_clk d_rstn d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9 d_10 d_11 d_12 d_13 d_14 d_15 d_16 d_17 d_18 d_19 d_20 d_21] to_logic
aseq [d_clk d_rstn d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9 d_10 d_11 d_12 d_13 d_14 d_15 d_16 d_17 d_18 d_19 d_20 d_21]
+ [d_np3 d_np2 d_np1 d_np0 o_8 o_7 o_6 o_5 o_4 o_3 o_2 o_1 o_0 o_dv o_f o_t4 o_t3 o_t2 o_t1 o_t0 o_spare] sequencer
aout [d_np0 o_dv] [np0 dv] from_logic
.control
tran 0.1n 300n
meas tran np0_idle find v(np0) at=60n
meas tran np0_next find v(np0) at=110n
meas tran dv_first find v(dv) at=127n
meas tran dv_after find v(dv) at=160n
.endc
.end
