* APC counter in co-simulation
.subckt apc_ctrl_cosim clk rst_n burst_en pwr_dn dec init5 init4 init3 init2 init1 init0
+ strobe rst_int smp code5 code4 code3 code2 code1 code0 vddd vssd

* Input bridges at half supply
* Only dec comes from a transistor output, so only dec passes a pair of
* inv_1, which load it as an input buffer would. The bench's clock, reset,
* burst and power-down sources and the static init code go to the bridge
* as they are, because the counter reads them as events alone.
Xin_dec_a     dec           vssd vssd vddd vddd dec_n       sky130_fd_sc_hd__inv_1
Xin_dec_b     dec_n         vssd vssd vddd vddd dec_in      sky130_fd_sc_hd__inv_1
Ain [%vd(clk vssd) %vd(rst_n vssd) %vd(burst_en vssd) %vd(pwr_dn vssd)
+ %vd(dec_in vssd) %vd(init5 vssd) %vd(init4 vssd) %vd(init3 vssd)
+ %vd(init2 vssd) %vd(init1 vssd) %vd(init0 vssd)]
+ [d_clk d_rst_n d_burst_en d_pwr_dn d_dec d_init5 d_init4 d_init3 d_init2 d_init1 d_init0]
+ ctrl_sense
.model ctrl_sense adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Counter in Icarus
* Inputs and outputs follow the module's port order, vectors from the top bit.
* The 350 ps output delay is the clock to output time of the kit's dfrtp_1
* at typical, in place of the bridge's default of 1 ns.
Actrl [d_clk d_rst_n d_burst_en d_pwr_dn d_dec d_init5 d_init4 d_init3 d_init2 d_init1 d_init0]
+ [d_strobe d_rst_int d_smp d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/apc_ctrl.vvp"]
+ delay=350p

* Output bridges
Aout [d_strobe d_rst_int d_smp d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [strobe_level rst_int_level smp_level code5_level code4_level code3_level code2_level code1_level code0_level]
+ ctrl_drive
.model ctrl_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

* Output drivers
* strobe, rst_int and smp drive switch gates in the macro, so each has the
* kit's buf_2 that drives it in the flow's netlist. The code changes only
* between bursts, so each code pin sees the bridge through 1.5 kohm, about
* the output resistance of that buf_2, in place of six more cells.
Xout_strobe   strobe_level   vssd vssd vddd vddd strobe   sky130_fd_sc_hd__buf_2
Xout_rst_int  rst_int_level  vssd vssd vddd vddd rst_int  sky130_fd_sc_hd__buf_2
Xout_smp      smp_level      vssd vssd vddd vddd smp      sky130_fd_sc_hd__buf_2
Rout_code5    code5_level    code5    1.5k
Rout_code4    code4_level    code4    1.5k
Rout_code3    code3_level    code3    1.5k
Rout_code2    code2_level    code2    1.5k
Rout_code1    code1_level    code1    1.5k
Rout_code0    code0_level    code0    1.5k
.ends apc_ctrl_cosim
