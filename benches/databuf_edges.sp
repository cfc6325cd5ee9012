* Data driver edges, skew and supply current
.include circuits/apc_databuf.sp

.param vr=0.9 sign=1 switch_drop=0.05

* supplies
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vbuf buf_supply 0 {vdd}

* pattern 10 at 1 Gb/s for 20 bits, then data held low and then high
* The PWL source only times the digital events, so it steps in 1 ps; the bridge
* gives the 50 ps edges. It is inverted because the kit inverter follows.
Vpattern pattern 0 pwl(0n 1 2n 1 2.001n 0 3n 0 3.001n 1 4n 1 4.001n 0 5n 0 5.001n 1
+ 6n 1 6.001n 0 7n 0 7.001n 1 8n 1 8.001n 0 9n 0 9.001n 1 10n 1 10.001n 0 11n 0 11.001n 1
+ 12n 1 12.001n 0 13n 0 13.001n 1 14n 1 14.001n 0 15n 0 15.001n 1 16n 1 16.001n 0 17n 0
+ 17.001n 1 18n 1 18.001n 0 19n 0 19.001n 1 20n 1 20.001n 0 21n 0 21.001n 1 62n 1 62.001n 0)
Aadc [pattern] [pattern_digital] to_digital
.model to_digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n)
Adac [pattern_digital] [pattern_drive] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
Xdriver pattern_drive vssa vssa vdda vdda data sky130_fd_sc_hd__inv_2

* driver under test on its own supply
Xbuf data d db dd ddb buf_supply vssa apc_databuf

* S1 and the compensation device, with X held across S1 by a small drop
Vx x 0 {vr+sign*switch_drop}
Va a 0 {vr}
Vdiode diode 0 {vr+0.4}
XS1n x d a vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XS1p x db a vdda sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XScomp diode db a vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* DAC data pair with its tail current and output nodes
Idac dac_source 0 540u
Viout iout 0 0.45
Vioutb ioutb 0 0.45
XDACp iout dd dac_source vssa sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDACn ioutb ddb dac_source vssa sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* levels for the measures
Vhalf half 0 {vdd/2}
Vlow low 0 {0.1*vdd}
Vhigh high 0 {0.9*vdd}
Vthn threshold_n 0 {vr+0.45}
Vthp threshold_p 0 {vr-0.45}

.control
save v(d) v(db) v(dd) v(ddb) v(half) v(low) v(high) v(threshold_n) v(threshold_p) i(Vx) i(Vbuf)
let skew_d = 0
let skew_dac = 0
let rise_worst = 0
let fall_worst = 0
let edge_fastest = 1e6
let dd_high = 0
let s1_window = 0
let window_start = 0
let window_end = 0
let idd = 0
let idle_worst = 0
let plateau_start = 0
let plateau_end = 0
let charge_plus = 0
let current_plus = 0
let s1_time = 0
let pulse_error = 0
let threshold_error = 0

* first run: edges, skew, supply and idle current, S1 charge with X above A
alterparam sign = 1
reset
tran 1p 102n 0 5p
let h = v(half)[0]
let lo = v(low)[0]
let hi = v(high)[0]
let thn = v(threshold_n)[0]
let thp = v(threshold_p)[0]
let d_minus_db = v(d) - v(db)
let dd_minus_ddb = v(dd) - v(ddb)

* skew on edges 3 to 10 of each direction
let k = 3
while k le 10
  meas tran t_d when v(d)=$&h rise=$&k
  meas tran t_db when v(db)=$&h fall=$&k
  let s = (t_d - t_db) * 1e12
  if abs(s) gt abs(skew_d)
    let skew_d = s
  end
  meas tran t_d when v(d)=$&h fall=$&k
  meas tran t_db when v(db)=$&h rise=$&k
  let s = (t_d - t_db) * 1e12
  if abs(s) gt abs(skew_d)
    let skew_d = s
  end
  meas tran c_s1 when d_minus_db=0 rise=$&k
  meas tran c_dac when dd_minus_ddb=0 rise=$&k
  let s = (c_dac - c_s1) * 1e12
  if abs(s) gt abs(skew_dac)
    let skew_dac = s
  end
  meas tran c_s1 when d_minus_db=0 fall=$&k
  meas tran c_dac when dd_minus_ddb=0 fall=$&k
  let s = (c_dac - c_s1) * 1e12
  if abs(s) gt abs(skew_dac)
    let skew_dac = s
  end
  let k = k + 1
end
echo "skew_d_ps = $&skew_d"
echo "skew_dac_ps = $&skew_dac"

* 10-90 edges of every output
foreach node d db dd ddb
  let k = 3
  while k le 10
    meas tran edge trig v($node) val=$&lo rise=$&k targ v($node) val=$&hi rise=$&k
    let e = edge * 1e12
    if e gt rise_worst
      let rise_worst = e
    end
    if e lt edge_fastest
      let edge_fastest = e
    end
    meas tran edge trig v($node) val=$&hi fall=$&k targ v($node) val=$&lo fall=$&k
    let e = edge * 1e12
    if e gt fall_worst
      let fall_worst = e
    end
    if e lt edge_fastest
      let edge_fastest = e
    end
    let k = k + 1
  end
end
echo "rise_ps = $&rise_worst"
echo "fall_ps = $&fall_worst"
echo "edge_min_ps = $&edge_fastest"

* pulses 4 to 8: dd high time at mid-swing, S1 window at its gate thresholds
let j = 4
while j le 8
  meas tran dd_on when v(dd)=$&h rise=$&j
  meas tran dd_off when v(dd)=$&h fall=$&j
  let dd_high = dd_high + (dd_off - dd_on) / 5
  meas tran n_on when v(d)=$&thn rise=$&j
  meas tran p_on when v(db)=$&thp fall=$&j
  meas tran n_off when v(d)=$&thn fall=$&j
  meas tran p_off when v(db)=$&thp rise=$&j
  let s1_on = n_on
  if p_on lt s1_on
    let s1_on = p_on
  end
  let s1_off = n_off
  if p_off gt s1_off
    let s1_off = p_off
  end
  let s1_window = s1_window + (s1_off - s1_on) / 5
  let j = j + 1
end

* whole periods from the middle of the zero before pulse 4 to the one after pulse 8
meas tran dd_before when v(dd)=$&h fall=3
meas tran dd_first when v(dd)=$&h rise=4
meas tran dd_last when v(dd)=$&h fall=8
meas tran dd_after when v(dd)=$&h rise=9
let window_start = (dd_before + dd_first) / 2
let window_end = (dd_last + dd_after) / 2
meas tran dd_first_off when v(dd)=$&h fall=4
let plateau_start = (dd_first + dd_first_off) / 2 - 0.2e-9
let plateau_end = plateau_start + 0.4e-9
meas tran supply avg i(Vbuf) from=$&window_start to=$&window_end
let idd = -supply * 1e6
echo "idd_ua = $&idd"
meas tran charge integ i(Vx) from=$&window_start to=$&window_end
meas tran on_current avg i(Vx) from=$&plateau_start to=$&plateau_end
let charge_plus = charge
let current_plus = on_current

* idle current with data held low, then high
meas tran idle_low avg i(Vbuf) from=42n to=62n
meas tran idle_high avg i(Vbuf) from=82n to=102n
let idle_worst = -idle_low
if -idle_high gt idle_worst
  let idle_worst = -idle_high
end
let idle_na = idle_worst * 1e9
echo "idle_na = $&idle_na"
destroy all

* second run: S1 charge with X below A, which cancels the gate feedthrough
alterparam sign = -1
reset
tran 1p 25n 0 5p
meas tran charge integ i(Vx) from=$&window_start to=$&window_end
meas tran on_current avg i(Vx) from=$&plateau_start to=$&plateau_end
let s1_time = (charge_plus - charge) / (current_plus - on_current) / 5
let pulse_error = (s1_time - dd_high) * 1e12
let threshold_error = (s1_window - dd_high) * 1e12
let dd_high_ps = dd_high * 1e12
let s1_time_ps = s1_time * 1e12
echo "dd high $&dd_high_ps ps, S1 charge time $&s1_time_ps ps"
echo "pulse_error_ps = $&pulse_error"
echo "threshold_error_ps = $&threshold_error"
.endc
.end
