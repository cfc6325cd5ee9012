* Model bench: DAC codes, leakage into X and the clamp levels
* Operating points of the whole macro with its pins held still. The laser
* current at codes 29, 30 and 31 and the reference pin current are read with
* data high and the node parked. The leakage into X is the current of a
* source that holds X at the rest level with S1, the reset and the sample
* switch open. The clamp levels are where X settles with no monitor current
* and with twice the reference of it, S1 closed.
.include ../../circuits/apc_analog.sp
.include ../lib/laser.sp

.param dataon=1 parked=1 forced=0 level=0.9 monitor=1
.param bit5=0 bit4=1 bit3=1 bit2=1 bit1=1 bit0=0

* Supplies
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Vvssa vssa 0 0
Vlaser vlaser 0 1.2
Vpd vpd 0 {vdd}
Vsupply vsupply 0 {vdd}

* Reference, laser and photodiode
Xref irefpin pwr_dn vsupply vssa reference_source
Virefsense irefpin iref 0
Vgain gain 0 {monitor}
Xlaser iout ioutb mon gain vlaser vpd laser_monitor

* X forced through a switchable 1 ohm, or left free
Vforce xforce 0 {level}
Rforce xforce mon {forced ? 1 : 1e12}

* Static pins
Vdata dataideal 0 {dataon*vdd}
Xdatadrive dataideal datain vddd vssa digital_driver
Vrst rst_int 0 {parked*vdd}
Vsmp smp 0 {parked*vdd}
Vstrobe strobe 0 0
Vpwrdn pwr_dn 0 0
Vcode5 code5 0 {bit5*vdd}
Vcode4 code4 0 {bit4*vdd}
Vcode3 code3 0 {bit3*vdd}
Vcode2 code2 0 {bit2*vdd}
Vcode1 code1 0 {bit1*vdd}
Vcode0 code0 0 {bit0*vdd}

* Macro, with the counter's input as the load on dec
Xapc vdda vssa iref mon datain iout ioutb code5 code4 code3 code2 code1 code0 strobe rst_int smp pwr_dn dec apc_analog
Xload dec vssa vssa vddd vddd decb sky130_fd_sc_hd__inv_1

.control
set nobreak
let micro = 1e6
let milli = 1e3

* Code 30, node parked: rest level, reference and laser current
op
let vr = v(mon)
set vrv = "$&vr"
let vrmv = vr * milli
let irefua = i(virefsense) * micro
let laserua = i(v.xlaser.vsense) * micro
echo "dc_vr_mv = $&vrmv"
echo "dc_iref_ua = $&irefua"
echo "dc_laser30_ua = $&laserua"

* Codes 29 and 31
alterparam bit1=0
alterparam bit0=1
reset
op
let laserua = i(v.xlaser.vsense) * micro
echo "dc_laser29_ua = $&laserua"
alterparam bit1=1
reset
op
let laserua = i(v.xlaser.vsense) * micro
echo "dc_laser31_ua = $&laserua"

* Leakage into X at the rest level, every switch on X open
alterparam bit0=0
alterparam dataon=0
alterparam parked=0
alterparam forced=1
alterparam level=$vrv
reset
op
let leakua = i(vforce) * micro
echo "dc_leak_ua = $&leakua"

* Lower clamp: S1 closed, no monitor current
alterparam dataon=1
alterparam forced=0
alterparam monitor=0
reset
op
let lowmv = v(mon) * milli
echo "dc_clamp_low_mv = $&lowmv"

* Upper clamp: S1 closed, twice the laser current into X
alterparam monitor=2
reset
op
let highmv = v(mon) * milli
echo "dc_clamp_high_mv = $&highmv"
.endc
.end
