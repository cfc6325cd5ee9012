* Core operating point
* The rest level V_R is read with the reset closed and no monitor current.
* X is then forced to V_R and to V_R - 250 mV by a source to read the switch
* overdrives, the mirror's saturation margin, the hold error of A and the
* clamp currents.
* The clamp currents are the forcing source's own current with S1, the reset
* and the sample switch open, so every other path to X is open. S1's
* thresholds are read from its own devices: the core's extraction names each
* drawn device after its schematic device, so the probes reach the drawn S1
* with its own body wiring. The mirror's saturation voltages come from bench
* replicas whose terminals follow the core's nets.
.include ../circuits/apc_core.sp
.include ../circuits/apc_bias.sp
.include lib/laser.sp

.param dataon=0 reset=1 forced=0 level=0.9
Vvdda vdda 0 {vdd}
Vvssa vssa 0 0
Vsupply vsupply 0 {vdd}
Vpwrdn pwr_dn 0 0
Xref iref pwr_dn vsupply vssa reference_source
Vd d 0 {dataon*vdd}
Vdb db 0 {(1-dataon)*vdd}
Vrst rst_int 0 {reset*vdd}
Vsmp smp 0 {reset*vdd}
* X is forced through a switchable 1 ohm, or left to the reset
Vforce xforce 0 {level}
Rforce xforce x {forced ? 1 : 1e12}
Xbias iref ncas vcb vcl vcu vkeep vload pwr_dn vdda vssa apc_bias
Xcore x r iref d db rst_int smp ncas vcb vcl vcu vkeep vload vdda vssa apc_core

* Replicas of the mirror's output unit and cascode
* Copies of each device's terminal nets drive a kit device of the same type,
* size and fingers on the bench, whose saturation voltage then follows the
* core's own; the copies draw nothing from the core.
Eunitd unitd 0 xcore.m2mid 0 1
Eunitg unitg 0 iref 0 1
XMreplicaunit unitd unitg vssa vssa sky130_fd_pr__nfet_01v8 W=150 L=1 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ as the mirror's output unit XM2U
Ecasd casd 0 xcore.a 0 1
Ecasg casg 0 ncas 0 1
Ecass cass 0 xcore.m2mid 0 1
XMreplicacas casd casg cass vssa sky130_fd_pr__nfet_01v8 W=150 L=0.5 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ as the mirror's output cascode XM2C

.control
set nobreak
* rest level
op
let vr = v(x)
set vrv = "$&vr"
let vrmv = vr * 1e3
echo "vr_mv = $&vrmv"
let vcbmv = v(vcb) * 1e3
let vrepmv = v(xbias.vrep) * 1e3
echo "vcb_mv = $&vcbmv"
echo "vrep_mv = $&vrepmv"

* S1 closed at V_R: overdrives and mirror margin
alterparam forced=1
alterparam reset=0
alterparam dataon=1
alterparam level=$vrv
reset
op
let overdriven = (v(d) - v(xcore.a) - @m.xcore.xmsn.msky130_fd_pr__nfet_01v8_lvt[vth]) * 1e3
let overdrivep = (v(xcore.a) - v(db) - abs(@m.xcore.xmsp.msky130_fd_pr__pfet_01v8_lvt[vth])) * 1e3
let marginm2 = (v(xcore.m2mid) - @m.xmreplicaunit.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let marginm2c = (v(xcore.a) - v(xcore.m2mid) - @m.xmreplicacas.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let aclosed = v(xcore.a)
set aclosedv = "$&aclosed"
echo "overdrive_n_mv = $&overdriven"
echo "overdrive_p_mv = $&overdrivep"
let margin = marginm2c
if marginm2 lt marginm2c
  let margin = marginm2
end
echo "mirror_margin_closed_mv = $&margin"

* S1 open: A held by the compensation path
alterparam dataon=0
reset
op
let hold = (v(xcore.a) - $aclosedv) * 1e3
echo "hold_error_mv = $&hold"
let marginm2 = (v(xcore.m2mid) - @m.xmreplicaunit.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let marginm2c = (v(xcore.a) - v(xcore.m2mid) - @m.xmreplicacas.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let margin = marginm2c
if marginm2 lt marginm2c
  let margin = marginm2
end
echo "mirror_margin_open_mv = $&margin"
let clamp = abs(i(vforce)) * 1e6
echo "clamp_rest_ua = $&clamp"

* X at the bottom of the working range
let low = $vrv - 0.25
set lowv = "$&low"
alterparam level=$lowv
reset
op
let clamp = abs(i(vforce)) * 1e6
echo "clamp_low_ua = $&clamp"

* X at the top of the working range
let high = $vrv + 0.25
set highv = "$&high"
alterparam level=$highv
reset
op
let upper = abs(i(vforce)) * 1e6
echo "upper_clamp_high_ua = $&upper"

* Monitor current gone: the clamp carries the whole reference
alterparam forced=0
alterparam dataon=1
reset
op
let marginm2 = (v(xcore.m2mid) - @m.xmreplicaunit.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let marginm2c = (v(xcore.a) - v(xcore.m2mid) - @m.xmreplicacas.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let margin = marginm2c
if marginm2 lt marginm2c
  let margin = marginm2
end
echo "mirror_margin_clamped_mv = $&margin"
let xclamp = v(x) * 1e3
echo "x_clamped_mv = $&xclamp"
.endc
.end
