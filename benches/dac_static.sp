* DAC static transfer, ratio and compliance
.include ../circuits/apc_bias.sp
.include ../circuits/apc_core.sp
.include ../circuits/apc_dac.sp

* Supplies
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vdac_supply vdda dac_vdda 0
Vpower_select power_select 0 0
Bpwr_dn pwr_dn 0 V = {vdd} * v(power_select)

* Reference: 540 uA with its source impedance
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 540u
Rref ref_supply iref 1Meg
Cref ref_supply iref 1p

* Bias and core as in the product
* The data is held high, so S1 carries the whole of the mirror's current from
* X, which a source holds at 0.9 V; the mirror's output A sits one S1 drop
* below it. Both clamp gates are held off, so the source's current is the
* mirror's alone. The reset is open and the sample switch closed, so R rests
* on X. The core's load on iref, ncas, dd and ddb is the product's.
Xbias iref ncas vcb bias_vcl bias_vcu vkeep vload pwr_dn vdda vssa apc_bias
Vx x 0 0.9
Vrst_int rst_int 0 0
Vsmp smp 0 {vdd}
Xcore x r iref dd ddb rst_int smp ncas vcb vssa vdda vkeep vload vdda vssa apc_core

* Code bits decoded from one swept level, so one DC sweep covers every code
Vcode code 0 0
Bcode5 code5 0 V = {vdd} * (floor(v(code) / 32 + 1/128) - 2 * floor(v(code) / 64 + 1/256))
Bcode4 code4 0 V = {vdd} * (floor(v(code) / 16 + 1/64) - 2 * floor(v(code) / 32 + 1/128))
Bcode3 code3 0 V = {vdd} * (floor(v(code) / 8 + 1/32) - 2 * floor(v(code) / 16 + 1/64))
Bcode2 code2 0 V = {vdd} * (floor(v(code) / 4 + 1/16) - 2 * floor(v(code) / 8 + 1/32))
Bcode1 code1 0 V = {vdd} * (floor(v(code) / 2 + 1/8) - 2 * floor(v(code) / 4 + 1/16))
Bcode0 code0 0 V = {vdd} * (floor(v(code) + 1/4) - 2 * floor(v(code) / 2 + 1/8))

* Data held high
Vdd_data dd 0 {vdd}
Vddb_data ddb 0 0

* Laser and dummy load levels through sense sources
Vout_level out_level 0 1.2
Voutb_level outb_level 0 1.2
Vsense_out out_level iout 0
Vsense_outb outb_level ioutb 0

Xdac code5 code4 code3 code2 code1 code0 dd ddb iout ioutb iref ncas dac_vdda vssa apc_dac

.control
save i(vsense_out) i(vsense_outb) i(vx) i(vdac_supply) v(iref) v(ncas) v(xcore.m1mid) v(xcore.a) v(xdac.s5) v(xdac.c5) v(xdac.c0) v(xdac.sum)

* Sweep every code
echo "dac_static: sweeping codes 0 to 63"
dc vcode 0 63 1
let iout = i(vsense_out)
let itotal = i(vsense_out) + i(vsense_outb)
let imirror = -i(vx)
let lsb = (iout[63] - iout[0]) / 63
let index = vector(64)
let step = iout[1,63] - iout[0,62]
let dnl = step / lsb - 1
let inl = (iout - iout[0]) / lsb - index

* Worst DNL, keeping the sign of the larger excursion
let dnl_high = vecmax(dnl)
let dnl_low = vecmin(dnl)
let dnl_lsb = dnl_high
if abs(dnl_low) gt abs(dnl_high)
  let dnl_lsb = dnl_low
end

* Worst INL as a magnitude: against the end points a binary DAC's INL is odd about midscale
let inl_lsb = vecmax(abs(inl))

let iout_code30_ua = iout[30] * 1e6
let mirror_ua = imirror[30] * 1e6
let ratio_error_pct = (iout[30] / imirror[30] - 1) * 100
let lsb_ua = lsb * 1e6
let iout_code63_ua = iout[63] * 1e6
let iout_code0_ua = iout[0] * 1e6
let total_spread_pct = (vecmax(itotal) / vecmin(itotal) - 1) * 100
let dac_vdda_worst_ua = vecmax(abs(i(vdac_supply))) * 1e6
let iref_v = v(iref)[30]
let ncas_v = v(ncas)[30]
let mirror_drain_v = v(xcore.m1mid)[30]
let mirror_output_v = v(xcore.a)[30]
let unit_drain_v = v(xdac.s5)[30]
echo "iout_code30_ua = $&iout_code30_ua"
echo "mirror_ua = $&mirror_ua"
echo "ratio_error_pct = $&ratio_error_pct"
echo "lsb_ua = $&lsb_ua"
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
echo "iout_code0_ua = $&iout_code0_ua"
echo "iout_code63_ua = $&iout_code63_ua"
echo "total_spread_pct = $&total_spread_pct"
echo "dac_vdda_worst_ua = $&dac_vdda_worst_ua"
echo "iref_v = $&iref_v"
echo "ncas_v = $&ncas_v"
echo "mirror_drain_v = $&mirror_drain_v"
echo "mirror_output_v = $&mirror_output_v"
echo "unit_drain_v = $&unit_drain_v"
set full_scale = $&iout_code63_ua

* Compliance: full scale into iout at 0.9 V, then all of it into ioutb at 0.9 V
echo "dac_static: compliance at 0.9 V"
alter vcode dc = 63
alter vout_level dc = 0.9
op
let iout_code63_at_0v9_ua = i(vsense_out) * 1e6
let compliance_loss_pct = (1 - iout_code63_at_0v9_ua / $full_scale) * 100
let bit5_cascode_vds = v(xdac.c5) - v(xdac.s5)
let sum_at_0v9_v = v(xdac.sum)
let bit5_switch_mv = (v(xdac.sum) - v(xdac.c5)) * 1e3
let bit0_switch_mv = (v(xdac.sum) - v(xdac.c0)) * 1e3
echo "iout_code63_at_0v9_ua = $&iout_code63_at_0v9_ua"
echo "compliance_loss_pct = $&compliance_loss_pct"
echo "bit5_cascode_vds = $&bit5_cascode_vds"
echo "sum_at_0v9_v = $&sum_at_0v9_v"
echo "bit5_switch_mv = $&bit5_switch_mv"
echo "bit0_switch_mv = $&bit0_switch_mv"

* Lowest iout level that keeps full scale within 1 %
dc vout_level 0.2 1.2 0.01
let knee_target = 0.99 * i(vsense_out)[100]
meas dc knee_level when i(vsense_out)=$&knee_target rise=1
let compliance_knee_v = knee_level
echo "compliance_knee_v = $&compliance_knee_v"

alter vout_level dc = 1.2
alter vcode dc = 0
alter voutb_level dc = 0.9
op
let ioutb_code0_at_0v9_ua = i(vsense_outb) * 1e6
echo "ioutb_code0_at_0v9_ua = $&ioutb_code0_at_0v9_ua"
alter voutb_level dc = 1.2

* Power-down: reference off as the product's would be, idle current from a transient
echo "dac_static: power-down"
alter vcode dc = 63
alter iref dc = 0
alter vpower_select dc = 1
tran 1n 200n
meas tran pd_vdda_avg avg i(vdac_supply) from=150n to=200n
meas tran pd_iout_avg avg i(vsense_out) from=150n to=200n
meas tran pd_ioutb_avg avg i(vsense_outb) from=150n to=200n
let pd_dac_vdda_na = pd_vdda_avg * 1e9
let pd_iout_na = pd_iout_avg * 1e9
let pd_ioutb_na = pd_ioutb_avg * 1e9
echo "pd_dac_vdda_na = $&pd_dac_vdda_na"
echo "pd_iout_na = $&pd_iout_na"
echo "pd_ioutb_na = $&pd_ioutb_na"
.endc
.end
