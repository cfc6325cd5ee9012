* Power-down current
* pwr_dn is high from the start, so the transient begins from the settled
* power-down state, with the counter's outputs parked (strobe low, rst_int and
* smp high, code 30) while data keeps toggling at 1 Gb/s, since the laser
* driver's data need not stop in power-down. The vdda current is averaged over
* whole data periods, and the iref pin voltage shows where the switched-off
* reference leaves it.
.include ../circuits/apc_analog.sp
.include lib/laser.sp
.option klu

Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Vvssa vssa 0 0
Vlaser vlaser 0 1.2
Vpd vpd 0 {vdd}
Vrefsupply refsupply 0 {vdd}
Vpwrdn pwrdnideal 0 {vdd}
Xpwrdrive pwrdnideal pwr_dn vddd vssa digital_driver
* Reference on its own supply, so its leakage is not counted
Xref iref pwr_dn refsupply vssa reference_source
Vgain gain 0 1
Xlaser iout ioutb mon gain vlaser vpd laser_monitor
* Data at 1 Gb/s, 1010, through the kit driver
Vdataideal dataideal 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Xdata dataideal datain vddd vssa digital_driver
* Static pins, held through about the output resistance of the counter's buf_2
Rparkedhigh vddd parkedhigh 1.5k
Rparkedlow vssa parkedlow 1.5k
Xapc vdda vssa iref mon datain iout ioutb parkedlow parkedhigh parkedhigh parkedhigh parkedhigh parkedlow parkedlow parkedhigh parkedhigh pwr_dn dec apc_analog
Xload dec vssa vssa vddd vddd decb sky130_fd_sc_hd__inv_1

.tran 100p 60n
.control
set nobreak
save vvdda#branch vdda iref mon xapc.r xapc.d xapc.db
run
meas tran idd avg i(vvdda) from=20n to=60n
meas tran vref find v(iref) at=60n
meas tran vmon find v(mon) at=60n
meas tran dhigh max v(xapc.d) from=20n to=60n
let droop = v(vdda) - v(xapc.db)
meas tran dbdroop max droop from=20n to=60n
let iddua = -idd * 1e6
let vrefmv = vref * 1e3
let vmonmv = vmon * 1e3
echo "idd_ua = $&iddua"
echo "iref_pin_mv = $&vrefmv"
echo "mon_parked_mv = $&vmonmv"
let dhighmv = dhigh * 1e3
let dbdroopmv = dbdroop * 1e3
echo "d_highest_mv = $&dhighmv"
echo "db_droop_mv = $&dbdroopmv"
.endc
.end
