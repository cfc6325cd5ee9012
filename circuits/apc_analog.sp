* Analog top
.include apc_core.sp
.include apc_bias.sp
.include apc_latch.sp
.include apc_dac.sp
.include apc_databuf.sp
.subckt apc_analog vdda vssa iref mon data iout ioutb code5 code4 code3 code2 code1 code0 strobe rst_int smp pwr_dn dec
xdatabuf data pwr_dn d db vdda vssa apc_databuf
xbias iref ncas vcb vcl vcu vkeep pwr_dn vdda vssa apc_bias
xcore mon r iref d db rst_int smp ncas vcb vcl vcu vkeep vdda vssa apc_core
xlatch mon r strobe dec vdda vssa apc_latch
xdac code5 code4 code3 code2 code1 code0 d db iout ioutb iref ncas vdda vssa apc_dac
Cwd d vssa 40f $ wire estimate: driver to S1, its PMOS gate driver and the DAC pair
Cwdb db vssa 40f $ wire estimate: driver to the compensation switch, its PMOS gate driver, the follower load and the DAC pair
Cwiref iref vssa 50f $ wire estimate: iref across the bias, mirror and DAC
Cwr r vssa 10f $ wire estimate: R from the sample switch to the latch
.ends
