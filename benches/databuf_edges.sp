* Data driver edges, crossing and supply current
.include circuits/apc_databuf.sp
.include circuits/apc_bias.sp
.include circuits/apc_core.sp

.param vr=0.9 sign=1 switch_drop=0.05 rest=1 level=0.9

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

* driver under test on its own supply, powered up
Vpwr_dn pwr_dn 0 0
Xbuf data pwr_dn d db buf_supply vssa apc_databuf
Cwd d vssa 20f $ wire estimate as in the analog top
Cwdb db vssa 20f

* Comparator core as the driver's load
* The core loads D and DB with S1, the compensation switch, their local PMOS
* gate drivers and the follower load's switch, as in the product. Its mirror
* sinks 540 uA from A, and the follower holds Y at the rest level V_R, which
* an operating point with the reset closed and the data low reads first. A
* source then holds X at V_R with the reset open, so that source's current is
* S1's. Both clamp gates are held off, so no clamp current adds to it. R
* rests on X.
Vref_supply ref_supply 0 {vdd}
Iref ref_supply iref 540u
Rref ref_supply iref 1Meg
Cref ref_supply iref 1p
Xbias iref ncas vcb bias_vcl bias_vcu vkeep vload pwr_dn vdda vssa apc_bias
Vcore_x core_xforce 0 {level}
Rcore_x core_xforce core_x {rest ? 1e12 : 1}
Vrst_int rst_int 0 {rest*vdd}
Vsmp smp 0 {vdd}
Xcore core_x r iref d db rst_int smp ncas vcb vssa vdda vkeep vload vdda vssa apc_core

* Replicas of S1 and the compensation switch into a held A
* Copies of D, DB and the core's two PMOS gate nets drive kit devices of the
* same size on the bench, so the replicas switch on the core's own gate
* waveforms and add no load to them. A is held at 0.9 V, near V_R, and X and
* Y sit one small drop away, so each switch's current follows its
* conductance, and S1's share of A's current is the hand-over.
Esng sng 0 d 0 1
Espg spg 0 xcore.s1_gate_p 0 1
Ecng cng 0 db 0 1
Ecpg cpg 0 xcore.comp_gate_p 0 1
Vx x 0 {vr+sign*switch_drop}
Vy y 0 {vr+sign*switch_drop}
Va a 0 {vr}
XMreplicasn x sng a vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as S1's NMOS XMSN
XMreplicasp x spg a x sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as S1's PMOS XMSP, n-well on X
XMreplicacn y cng a vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as the compensation NMOS XMCN
XMreplicacp y cpg a y sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as the compensation PMOS XMCP, n-well on Y

* DAC data pair with its tail current and output nodes
Idac dac_source 0 540u
Viout iout 0 0.9
Vioutb ioutb 0 0.9
XDACp iout d dac_source vssa sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDACn ioutb db dac_source vssa sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* levels for the measures
Vhalf half 0 {vdd/2}
Vlow low 0 {0.1*vdd}
Vhigh high 0 {0.9*vdd}

.control
save v(data) v(d) v(db) v(half) v(low) v(high) v(core_x) i(Vcore_x) i(Vx) i(Va) i(Viout) i(Vbuf)
let cross_low = 1e6
let skew = 0
let rise_worst = 0
let fall_worst = 0
let edge_fastest = 1e6
let window_start = 0
let window_end = 0
let idd = 0
let idle_worst = 0
let s1_plus = 0
let a_plus = 0
let dac_time = 0
let pulse_error = 0

* Rest level of the core, then its X held there with the reset open
op
let vr_core = v(core_x)
set vrv = "$&vr_core"
let vr_mv = vr_core * 1e3
echo "vr_mv = $&vr_mv"
alterparam level = $vrv
alterparam rest = 0

* first run: crossings, edges, supply and idle current, switch currents with X above A
alterparam sign = 1
reset
tran 1p 102n 0 5p
let h = v(half)[0]
let lo = v(low)[0]
let hi = v(high)[0]
let d_minus_db = v(d) - v(db)

* crossing level and crossing delay on data edges 3 to 10
* The data pin follows the kit inverter, so a rising data edge makes d rise.
let k = 3
while k le 10
  meas tran data_up when v(data)=$&h rise=$&k
  meas tran data_down when v(data)=$&h fall=$&k
  meas tran cross_up when d_minus_db=0 rise=$&k
  meas tran cross_down when d_minus_db=0 fall=$&k
  meas tran level_up find v(d) at=$&cross_up
  meas tran level_down find v(d) at=$&cross_down
  let level = level_up
  if level_down lt level
    let level = level_down
  end
  if (level - h) * 1000 lt cross_low
    let cross_low = (level - h) * 1000
  end
  let s = ((cross_up - data_up) - (cross_down - data_down)) * 1e12
  if abs(s) gt abs(skew)
    let skew = s
  end
  let k = k + 1
end
echo "cross_mv = $&cross_low"
echo "skew_d_ps = $&skew"

* 10-90 edges of both outputs
foreach node d db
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

* five whole periods, from the middle of the zero before pulse 4 to the one after pulse 8
meas tran cross_before when d_minus_db=0 fall=3
meas tran cross_first when d_minus_db=0 rise=4
meas tran cross_last when d_minus_db=0 fall=8
meas tran cross_after when d_minus_db=0 rise=9
let window_start = (cross_before + cross_first) / 2
let window_end = (cross_last + cross_after) / 2
meas tran supply avg i(Vbuf) from=$&window_start to=$&window_end
let idd = -supply * 1e6
echo "idd_ua = $&idd"

* charges through S1, into A, and through the DAC's iout side
meas tran s1_charge integ i(Vx) from=$&window_start to=$&window_end
meas tran a_charge integ i(Va) from=$&window_start to=$&window_end
meas tran iout_charge integ i(Viout) from=$&window_start to=$&window_end
let s1_plus = s1_charge
let a_plus = a_charge
let dac_time = -iout_charge / 540e-6 / 5

* idle current with data held low, then high
meas tran idle_low avg i(Vbuf) from=42n to=62n
meas tran idle_high avg i(Vbuf) from=82n to=102n
let idle_worst = -idle_low
if -idle_high gt idle_worst
  let idle_worst = -idle_high
end
let idle_na = idle_worst * 1e9
echo "idle_na = $&idle_na"

* S1's share in the core itself, against the mirror's current with the data held high
* Over whole periods the gate charge that each edge moves through X returns
* at the next, so X's net charge is what S1 conducted. A and Y move as in a
* burst here, and no row reads this figure.
meas tran core_charge integ i(Vcore_x) from=$&window_start to=$&window_end
meas tran mirror avg i(Vcore_x) from=82n to=102n
let mirror_ua = -mirror * 1e6
let core_pulse_error = (core_charge / mirror / 5 - dac_time) * 1e12
echo "mirror_ua = $&mirror_ua"
echo "core_pulse_error_ps = $&core_pulse_error"
destroy all

* second run: X and Y below A, which cancels the gate feedthrough in the charges
alterparam sign = -1
reset
tran 1p 25n 0 5p
meas tran s1_charge integ i(Vx) from=$&window_start to=$&window_end
meas tran a_charge integ i(Va) from=$&window_start to=$&window_end
let s1_net = s1_plus - s1_charge
let a_net = a_plus - a_charge

* S1's share of A's current against the DAC's share to iout
* X's source delivers what A's source takes, so the two charges have opposite signs.
let period = (window_end - window_start) / 5
let s1_time = -s1_net / a_net * period
let pulse_error = (s1_time - dac_time) * 1e12
let s1_time_ps = s1_time * 1e12
let dac_time_ps = dac_time * 1e12
echo "S1 share $&s1_time_ps ps, DAC share $&dac_time_ps ps a pulse"
echo "pulse_error_ps = $&pulse_error"
.endc
.end
