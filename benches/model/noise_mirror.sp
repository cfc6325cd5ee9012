* Mirror output noise current, estimate
* The noise current that the mirror output draws from X through the closed
* S1, with X held at the rest level V_R. A small-signal .noise estimate: the
* circuit is clocked and ngspice has no periodic noise analysis.
.include ../../circuits/apc_core.sp
.include ../../circuits/apc_bias.sp
.include ../lib/laser.sp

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
Xbias iref ncas vcb vcl vcu vkeep vload pwr_dn vdda vssa apc_bias
Xcore x r iref d db rst_int smp ncas vcb vcl vcu vkeep vload vdda vssa apc_core

* X held at V_R, its current sensed
Vforce xforce 0 dc {level} ac 1
Rforce xforce x {forced ? 1m : 1e12} noisy=0
Hsense sense 0 Vforce 1

.control
* Find the rest level
op
let vr = v(x)
set vrv = "$&vr"
let vrmv = vr * 1e3
echo "mirror_vr_mv = $&vrmv"

* Close S1 and hold X at V_R
alterparam forced=1
alterparam reset=0
alterparam dataon=1
alterparam level=$vrv
reset
op
let current = -i(vforce) * 1e6
echo "mirror_current_ua = $&current"

* Noise current into X, 1 V/A through Hsense
* The last argument keeps each device's share, which the reference's share needs.
noise v(sense) vforce dec 10 1k 100meg 1
setplot previous
let frequency_hz = real(frequency)
let density = onoise_spectrum * onoise_spectrum

* Fit S_white * (1 + f_corner / f) through two points of the spectrum
* S_white is the density at 10 MHz, where the spectrum is flat. f_corner makes
* the fit pass through the density at 31.6 kHz, the middle on a log scale of
* the 1 kHz to 1 MHz flicker region, which the mean over the ones weighs
* decade by decade. The fit's mean over 16 to 128 ns came within 5 % of the
* spectrum's own at tt and ss_cold.
let white_point = (frequency_hz gt 0.999e7) * (frequency_hz lt 1.001e7)
let flicker_point = (frequency_hz gt 3.159e4) * (frequency_hz lt 3.165e4)
let white = vecmax(white_point * density)
if white le 0
  echo "mirror: no density at 10 MHz"
  quit 1
end
let corner = (vecmax(flicker_point * density) / white - 1) * 3.1623e4
let white_pa = sqrt(white) * 1e12
let corner_khz = corner / 1e3
echo "mirror_white_pa = $&white_pa (estimate)"
echo "mirror_corner_khz = $&corner_khz (estimate)"

* Share of the bench reference source at 10 MHz
* The reference source's two PMOS stand in for the chip's reference generator,
* whose noise the macro does not set, so their share is printed apart.
let reference = onoise.m.xref.xmo.msky130_fd_pr__pfet_01v8^2 + onoise.m.xref.xmd.msky130_fd_pr__pfet_01v8^2
let share = vecmax(white_point * reference) / white
echo "mirror_reference_share = $&share (estimate)"
.endc
.end
