* Analog top
.include apc_core.sp
.include apc_bias.sp
.include apc_latch.sp
.include apc_dac.sp
.include apc_databuf.sp
.subckt apc_analog vdda vssa iref mon data iout ioutb code5 code4 code3 code2 code1 code0 strobe rst_int smp pwr_dn dec
xdatabuf data pwr_dn d db vdda vssa apc_databuf
xbias iref ncas vcb vcl vcu vkeep vload pwr_dn vdda vssa apc_bias
xcore mon r iref d db rst_int smp ncas vcb vcl vcu vkeep vload vdda vssa apc_core
xlatch mon r strobe dec vdda vssa apc_latch
xdac code5 code4 code3 code2 code1 code0 d db iout ioutb iref ncas vdda vssa apc_dac
Cwd d vssa 20f $ wire estimate: driver to the core's pin and to the DAC pair; the core's own wiring is extracted
Cwdb db vssa 20f $ wire estimate: as D's
Cwiref iref vssa 50f $ wire estimate: iref across the bias, mirror and DAC
Cwr r vssa 10f $ wire estimate: R from the sample switch to the latch
.ends
