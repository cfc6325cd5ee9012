* Active supply current
* The whole loop runs 64-bit bursts at 1 Gb/s, zero density 0.5, from code 30.
* The vdda current is averaged over the data of the second burst and over a
* whole burst period. The DAC output flows from the laser supply, and the
* drivers and counter sit on vddd, so neither is counted.
.include ../circuits/apc_analog.sp
.include lib/laser.sp
.include lib/ctrl.sp
.include lib/burst.sp
.param rate=1e9 zd=0.5 nbits=64 nburst=2

* Reference on its own supply, outside the measured vdda current
Vrefsupply refsupply 0 {vdd}
Xref iref pwr_dn refsupply vssa reference_source
Vgain gain 0 1
Xlaser iout ioutb mon gain vlaser vpd laser_monitor
Vpwrdn pwr_dn 0 0
Vone one 0 {vdd}
Vzero zero 0 0
Xctrl clk rst_n burst_en pwr_dn dec zero one one one one zero
+ strobe rst_int smp code5 code4 code3 code2 code1 code0 vddd vssa apc_ctrl_cosim
Xapc vdda vssa iref mon datain iout ioutb code5 code4 code3 code2 code1 code0 strobe rst_int smp pwr_dn dec apc_analog

.csparam from={start0+tburst} to={end0+tburst} cycle={release0+2*tburst-0.1n} cyclefrom={release0+tburst-0.1n}
.tran 50p {tstop}
.control
set nobreak
save vvdda#branch
run
meas tran iburst avg i(vvdda) from=$&from to=$&to
meas tran icycle avg i(vvdda) from=$&cyclefrom to=$&cycle
let idd = -iburst * 1e6
let iddcycle = -icycle * 1e6
echo "idd_ua = $&idd"
echo "idd_cycle_ua = $&iddcycle"
.endc
.end
