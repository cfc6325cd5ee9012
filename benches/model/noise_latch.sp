* Latch input noise, estimate
* A small-signal .noise estimate of the noise referred to x against r, since
* ngspice has no periodic noise analysis. The input pair is frozen at the
* middle of its integration phase (strobe high, x and r at V_R, drains,
* outputs and tail held at their levels at that instant in a transient).
* The decision is the pair's current difference integrated on the drains over
* that phase's length T, so white noise S counts as S / (2 T). Regeneration
* is left out, because its noise reaches the input divided by the integration gain.
.include ../../circuits/apc_core.sp
.include ../../circuits/apc_bias.sp
.include ../../circuits/apc_latch.sp
.include ../lib/laser.sp

.param level=0.9 strobed=0 held=0 drain_level=1.8 out_level=1.8 tail_level=0

* Core and bias, for the rest level
Vvdda vdda 0 {vdd}
Vvssa vssa 0 0
Vsupply vsupply 0 {vdd}
Vpwrdn pwr_dn 0 0
Xref iref pwr_dn vsupply vssa reference_source
Vd d 0 0
Vdb db 0 {vdd}
Vrst rst_int 0 {vdd}
Vsmp smp 0 {vdd}
Xbias iref ncas vcb vcl vcu vkeep vload pwr_dn vdda vssa apc_bias
Xcore core_x core_r iref d db rst_int smp ncas vcb vcl vcu vkeep vload vdda vssa apc_core

* Latch inputs at V_R: photodiode and chip on x, R's MIM on r
* The bias resistors are noiseless, because kT/C of both nodes is counted
* apart in the model. Vin is the input of the input-referred noise.
Vrest rest 0 {level}
Rbiasx rest xcap 1g noisy=0
Cx xcap 0 10.5p
Vin xcap x dc 0 ac 1
Rbiasr rest r 1g noisy=0
XCr r vssa sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ as the core's R

* Strobe through the kit's inverter, as the counter drives it
Vstrobe_drive strobe_drive 0 pwl(0 {(1-strobed)*vdd} 0.5n {(1-strobed)*vdd} 0.55n 0)
Xstrobeinv strobe_drive vssa vssa vdda vdda strobe sky130_fd_sc_hd__inv_2
Xlatch x r strobe dec vdda vssa apc_latch
Xload dec vssa vssa vdda vdda dec_next sky130_fd_sc_hd__inv_1

* Holds of the frozen phase, open in the transient
Vholddx holddx 0 {drain_level}
Rholddx holddx xlatch.drain_x {held ? 1m : 1e12} noisy=0
Vholddr holddr 0 {drain_level}
Rholddr holddr xlatch.drain_r {held ? 1m : 1e12} noisy=0
Vholdox holdox 0 {out_level}
Rholdox holdox xlatch.out_x {held ? 1m : 1e12} noisy=0
Vholdor holdor 0 {out_level}
Rholdor holdor xlatch.out_r {held ? 1m : 1e12} noisy=0
Vholdtail holdtail 0 {tail_level}
Rholdtail holdtail xlatch.tail {held ? 1m : 1e12} noisy=0

* Drain current difference, 1 V/A
Hsensex sensex 0 Vholddx 1
Hsenser senser 0 Vholddr 1

.control
* Find the rest level
op
let vr = v(core_x)
set vrv = "$&vr"
let vrmv = vr * 1e3
echo "latch_vr_mv = $&vrmv"
let half = v(vdda) / 2
let regeneration = 0.9 * v(vdda)
set halfv = "$&half"
set regenerationv = "$&regeneration"
alterparam level=$vrv
reset

* Time the integration phase: strobe at half supply to outputs 10 % down
tran 1p 1.5n
let outcm = (v(xlatch.out_x) + v(xlatch.out_r)) / 2
let draincm = (v(xlatch.drain_x) + v(xlatch.drain_r)) / 2
let t_start = -1
let t_end = -1
meas tran t_start when v(xlatch.strobe_local)=$halfv rise=1
meas tran t_end when outcm=$regenerationv fall=1
if t_end le t_start
  echo "latch: no integration phase found"
  quit 1
end
let t_mid = (t_start + t_end) / 2
meas tran drain_mid find draincm at=$&t_mid
meas tran out_mid find outcm at=$&t_mid
meas tran tail_mid find v(xlatch.tail) at=$&t_mid
let integration = t_end - t_start
set integrationv = "$&integration"
let integration_ps = integration * 1e12
echo "latch_integration_ps = $&integration_ps"

* Freeze the pair at mid-phase
alterparam held=1
alterparam strobed=1
alterparam drain_level=$&drain_mid
alterparam out_level=$&out_mid
alterparam tail_level=$&tail_mid
reset
op
let pair_ua = -i(vholddx) * 1e6
echo "latch_pair_ua = $&pair_ua"

* Input-referred noise density
noise v(sensex, senser) vin dec 10 1k 1g
setplot previous
let frequency_hz = real(frequency)
let density = inoise_spectrum * inoise_spectrum

* Fit S_white * (1 + f_corner / f) through two points, as for the mirror
* S_white is the density at 1 GHz, where the spectrum is flat, and the fit
* passes through the density at 31.6 kHz.
let white_point = (frequency_hz gt 0.999e9) * (frequency_hz lt 1.001e9)
let flicker_point = (frequency_hz gt 3.159e4) * (frequency_hz lt 3.165e4)
let white = vecmax(white_point * density)
if white le 0
  echo "latch: no density at 1 GHz"
  quit 1
end
let corner = (vecmax(flicker_point * density) / white - 1) * 3.1623e4
let flicker = white * corner
let density_nv = sqrt(white) * 1e9
let corner_mhz = corner / 1e6
echo "latch_density_nv = $&density_nv (estimate)"
echo "latch_corner_mhz = $&corner_mhz (estimate)"

* Weigh by the integration: sinc^2(pi f T) from 1 kHz up
* The flicker part is the closed form of the 1/f integral, 1 kHz being the
* model's lowest frequency; it adds under 1 %.
let time = $integrationv
let variance = white / (2 * time) + flicker * (ln(1 / (pi * 1e3 * time)) + 1.5 - 0.5772157 - ln(2))
let noise_mv = sqrt(variance) * 1e3
echo "latch_noise_mv = $&noise_mv (estimate)"
.endc
.end
