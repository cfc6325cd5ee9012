* DAC output edges and charge per pulse at code 30
.include ../circuits/apc_bias.sp
.include ../circuits/apc_core.sp
.include ../circuits/apc_dac.sp
.include ../circuits/apc_databuf.sp

.param rest=1 level=0.9

* Supplies
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vpwr_dn pwr_dn 0 0

* Reference: 540 uA with its source impedance
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 540u
Rref ref_supply iref 1Meg
Cref ref_supply iref 1p

* Bias as in the product
Xbias iref ncas vcb vcl vcu vkeep vload pwr_dn vdda vssa apc_bias

* Code 30
Vcode5 code5 0 0
Vcode4 code4 0 {vdd}
Vcode3 code3 0 {vdd}
Vcode2 code2 0 {vdd}
Vcode1 code1 0 {vdd}
Vcode0 code0 0 0

* Data: ones for 10 ns to settle, then 10 at 1 Gb/s with the ones from 11 ns, 13 ns and so on
* While the rest level is read, the data is low, as in the gaps between bursts.
Vdataideal dataideal 0 pulse({(1-rest)*vdd} 0 10n 50p 50p 950p 2n)
Xfirst dataideal vssa vssa vdda vdda datamid sky130_fd_sc_hd__inv_2
Xsecond datamid vssa vssa vdda vdda data sky130_fd_sc_hd__inv_4

* Data driver with its other load, the comparator core
* The core loads D and DB with S1, the compensation switch, their PMOS gate
* drivers and the follower load's switch, and iref and ncas with its mirror,
* as in the product. The follower holds Y at the rest level V_R, which an
* operating point with the reset closed reads first; a source then holds X at
* V_R with the reset open, so S1 and the compensation switch hand the mirror's
* current over at each edge as in a burst. R rests on X.
Xbuf data pwr_dn dd ddb vdda vssa apc_databuf
Cwd dd vssa 20f $ wire estimate as in the analog top
Cwdb ddb vssa 20f
Vforce xforce 0 {level}
Rforce xforce x {rest ? 1e12 : 1}
Vrst_int rst_int 0 {rest*vdd}
Vsmp smp 0 {vdd}
Xcore x r iref dd ddb rst_int smp ncas vcb vcl vcu vkeep vload vdda vssa apc_core

* Laser and dummy load levels through sense sources
Vout_level out_level 0 1.2
Voutb_level outb_level 0 1.2
Vsense_out out_level iout 0
Vsense_outb outb_level ioutb 0

Xdac code5 code4 code3 code2 code1 code0 dd ddb iout ioutb iref ncas vdda vssa apc_dac

.control
save i(vsense_out) i(vsense_outb) v(dd) v(ddb) v(xdac.sum) v(x)

* Rest level, then X held there with the reset open
op
let vr = v(x)
set vrv = "$&vr"
let vr_mv = vr * 1e3
echo "vr_mv = $&vr_mv"
alterparam level=$vrv
alterparam rest=0
reset
echo "dac_edges: transient, 26 ns"
tran 1p 26n 0 5p

* Fifth one of the pattern, found on dd, which lags data by the driver
let half_supply = 0.5 * vecmax(v(dd))
meas tran one_start when v(dd)=$&half_supply rise=5
let before = one_start - 0.5e-9
let zero_start = one_start + 1e-9
let zero_before = zero_start - 0.5e-9
let zero_mid = zero_start + 0.5e-9
let zero_mid_early = zero_mid - 0.2e-9
let zero_mid_late = zero_mid + 0.2e-9

* Levels: settled one before the pattern, middle of the zero after the fifth one
meas tran level_high avg i(vsense_out) from=8n to=10n
meas tran level_low avg i(vsense_out) from=$&zero_mid_early to=$&zero_mid_late
let span = level_high - level_low
let level_10 = level_low + 0.1 * span
let level_50 = level_low + 0.5 * span
let level_90 = level_low + 0.9 * span

* Edges, delays and charge of the fifth one, from the zero before it to the middle of the next
meas tran rise_time trig i(vsense_out) val=$&level_10 rise=1 td=$&before targ i(vsense_out) val=$&level_90 rise=1 td=$&before
meas tran fall_time trig i(vsense_out) val=$&level_90 fall=1 td=$&zero_before targ i(vsense_out) val=$&level_10 fall=1 td=$&zero_before
meas tran rise_delay trig v(dd) val=$&half_supply rise=1 td=$&before targ i(vsense_out) val=$&level_50 rise=1 td=$&before
meas tran fall_delay trig v(dd) val=$&half_supply fall=1 td=$&zero_before targ i(vsense_out) val=$&level_50 fall=1 td=$&zero_before
meas tran pulse_charge integ i(vsense_out) from=$&before to=$&zero_mid
meas tran peak_current max i(vsense_out) from=$&before to=$&zero_mid
meas tran sum_low min v(xdac.sum) from=$&before to=$&zero_mid
meas tran sum_settled avg v(xdac.sum) from=8n to=10n

let rise_ps = rise_time * 1e12
let fall_ps = fall_time * 1e12
let delay_rise_ps = rise_delay * 1e12
let delay_fall_ps = fall_delay * 1e12
let high_ua = level_high * 1e6
let low_ua = level_low * 1e6
let charge_per_pulse_fc = pulse_charge * 1e15
let charge_error_pct = (pulse_charge / (540e-6 * 1e-9) - 1) * 100
let pulse_width_ps = pulse_charge / level_high * 1e12
let peak_ua = peak_current * 1e6
let sum_dip_mv = (sum_settled - sum_low) * 1e3
echo "high_ua = $&high_ua"
echo "low_ua = $&low_ua"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "charge_per_pulse_fc = $&charge_per_pulse_fc"
echo "charge_error_pct = $&charge_error_pct"
echo "pulse_width_ps = $&pulse_width_ps"
echo "peak_ua = $&peak_ua"
echo "sum_dip_mv = $&sum_dip_mv"
.endc
.end
