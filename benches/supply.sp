* Active supply current
* One 64-bit burst at 1 Gb/s, zero density 0.5 unless the run sets zd, from
* code 30, at the shortest gap. The counter runs on transistors: the flow's
* routed netlist on the kit's cells, with its wiring, clocked at 250 MHz. The
* macro's current is vdda and the counter's vddd together, its clock's
* driver included, averaged over the burst's data, over its whole burst
* period, and over the parked time after it (reset closed, data low). The
* DAC output flows from the laser supply, and the drivers of the macro's
* other inputs sit on a bench supply of their own, so neither is counted.
.include ../circuits/apc_analog.sp
.include ../build/counter/apc_ctrl.spice
.include lib/laser.sp
.include lib/burst.sp
.option klu
.param nbits=64 nburst=1

* Reference on its own supply, outside the measured current
Xref iref pwr_dn vsupply vssa reference_source
Vgain gain 0 1
Xlaser iout ioutb mon gain vlaser vpd laser_monitor

* Inputs through the kit's buf_2
* The clock's driver sits on the counted supply: the counter's clock pin
* drives its gates and synchroniser directly, and that charge is the
* counter's.
Vpwrdn pwrdnideal 0 0
Xclockdrive clk clkpin vddc vssa digital_driver
Xresetdrive rst_n rstpin vddd vssa digital_driver
Xburstdrive burst_en burstpin vddd vssa digital_driver
Xpwrdndrive pwrdnideal pwr_dn vddd vssa digital_driver

* Counter on the counted supply, from code 30
Vvddc vddc 0 {vdd}
Vone one 0 {vdd}
Vzero zero 0 0
Xctrl clkpin rstpin burstpin pwr_dn dec zero one one one one zero
+ strobe rst_int smp code5 code4 code3 code2 code1 code0 vddc vssa apc_ctrl

* Wire from the counter's pins to the analog blocks' pins, an estimate
Cwstrobe strobe vssa 20f
Cwrst rst_int vssa 20f
Cwsmp smp vssa 20f
Cwcode5 code5 vssa 20f
Cwcode4 code4 vssa 20f
Cwcode3 code3 vssa 20f
Cwcode2 code2 vssa 20f
Cwcode1 code1 vssa 20f
Cwcode0 code0 vssa 20f
Cwdec dec vssa 20f

* Analog blocks
Xapc vdda vssa iref mon datain iout ioutb code5 code4 code3 code2 code1 code0 strobe rst_int smp pwr_dn dec apc_analog

.csparam from={start0} to={end0} cyclefrom={release0-0.1n} cycleto={release0+tburst-0.1n}
.csparam parkedfrom={end0+10n} parkedto={release0+tburst-0.1n}
.tran 50p {release0+tburst} 0 200p
.control
set nobreak
save vvdda#branch vvddc#branch
run
meas tran ianalog avg i(vvdda) from=$&from to=$&to
meas tran icounter avg i(vvddc) from=$&from to=$&to
meas tran icycleanalog avg i(vvdda) from=$&cyclefrom to=$&cycleto
meas tran icyclecounter avg i(vvddc) from=$&cyclefrom to=$&cycleto
meas tran iparkedanalog avg i(vvdda) from=$&parkedfrom to=$&parkedto
meas tran iparkedcounter avg i(vvddc) from=$&parkedfrom to=$&parkedto
let idd = -(ianalog + icounter) * 1e6
let iddcycle = -(icycleanalog + icyclecounter) * 1e6
let iddparked = -(iparkedanalog + iparkedcounter) * 1e6
let iddanalog = -ianalog * 1e6
let iddcounter = -icounter * 1e6
let iddcyclecounter = -icyclecounter * 1e6
let iddparkedcounter = -iparkedcounter * 1e6
echo "idd_ua = $&idd"
echo "idd_cycle_ua = $&iddcycle"
echo "idd_parked_ua = $&iddparked"
echo "idd_vdda_ua = $&iddanalog"
echo "idd_counter_ua = $&iddcounter"
echo "idd_cycle_counter_ua = $&iddcyclecounter"
echo "idd_parked_counter_ua = $&iddparkedcounter"
.endc
.end
