* Power-down current
* pwr_dn is held high with every input static, as the counter parks them:
* strobe low, rst_int and smp high, code 30, data low. The vdda current is
* averaged once the transient has settled, and the iref pin voltage shows
* where the bench's switched-off reference leaves it.
.include ../circuits/apc_analog.sp
.include lib/laser.sp

Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Vvssa vssa 0 0
Vlaser vlaser 0 1.2
Vpd vpd 0 {vdd}
Vsupply vsupply 0 3.3
Vhigh high 0 {vdd}
Vlow low 0 0
Vpwrdn pwrdnideal 0 pwl(0 0 5n 0 {5n+50p} {vdd})
Xpwrdrive pwrdnideal pwr_dn vddd vssa digital_driver
Xref iref pwr_dn vsupply vssa reference_source
Vgain gain 0 1
Xlaser iout ioutb mon gain vlaser vpd laser_monitor
Xdata low datain vddd vssa digital_driver
Xstrobe low strobe vddd vssa digital_driver
Xrst high rst_int vddd vssa digital_driver
Xsmp high smp vddd vssa digital_driver
Xc5 low code5 vddd vssa digital_driver
Xc4 high code4 vddd vssa digital_driver
Xc3 high code3 vddd vssa digital_driver
Xc2 high code2 vddd vssa digital_driver
Xc1 high code1 vddd vssa digital_driver
Xc0 low code0 vddd vssa digital_driver
Xapc vdda vssa iref mon datain iout ioutb code5 code4 code3 code2 code1 code0 strobe rst_int smp pwr_dn dec apc_analog
Xload dec vssa vssa vddd vddd decb sky130_fd_sc_hd__inv_1

.tran 100p 2u
.control
set nobreak
save vvdda#branch iref mon xapc.r
run
meas tran idd avg i(vvdda) from=1.5u to=2u
meas tran vref find v(iref) at=2u
meas tran vmon find v(mon) at=2u
let iddua = -idd * 1e6
let vrefmv = vref * 1e3
let vmonmv = vmon * 1e3
echo "idd_ua = $&iddua"
echo "iref_pin_mv = $&vrefmv"
echo "mon_parked_mv = $&vmonmv"
.endc
.end
