* Wake-up bench
* The macro sits in power-down, is released, and decides its first burst
* 32 ns after pwr_dn falls. This is done twice, with the monitor current
* straddling the decision point as in the decision bench, and the mirror
* current is read for its settling after the first release.
.include ../circuits/apc_analog.sp
.include lib/laser.sp

.param rate=1e9 zd=0.5 nbits=64 center=0 step=6
.param tbit={1/rate}
.param edge=50p
.param period={zd==0.5 ? 2*tbit : 4*tbit}
.param high={zd==0 ? 4*tbit-2*edge : (1-zd)*period}
.param low={zd==0 ? vdd : 0}
* Timeline: data held high to read the code-30 current, then two wake-ups
.param tmeasure=20n
.param wake1=150n release1={wake1+24n} start1={wake1+32n} end1={start1+nbits*tbit}
.param sleep2={end1+12n} wake2={sleep2+100n}
.param release2={wake2+24n} start2={wake2+32n} end2={start2+nbits*tbit}
.param tstop={end2+9n}

* Supplies
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Vvssa vssa 0 0
Vlaser vlaser 0 1.2
Vpd vpd 0 {vdd}
Vsupply vsupply 0 3.3

* Reference, laser and photodiode
Xref irefpin pwr_dn vsupply vssa reference_source
Virefsense irefpin iref 0
Xlaser iout ioutb mon gain vlaser vpd laser_monitor
Vgain gain 0 pwl(0 {1+(center+step)/540} {sleep2+20n} {1+(center+step)/540} {sleep2+21n} {1+(center-step)/540} {tstop} {1+(center-step)/540})

* Data: fixed pattern in two burst windows, plus the hold-high window
Vpattern pattern 0 pwl(0 {low} {start1} {low} {start1+edge} {vdd} {start1+high} {vdd} {start1+high+edge} {low} {start1+period} {low}) r={start1}
Vwindow window 0 pwl(0 0 {tmeasure} 0 {tmeasure+edge} 1 {tmeasure+24n} 1 {tmeasure+24n+edge} 0
+ {start1-2*edge} 0 {start1-edge} 1 {end1+edge} 1 {end1+2*edge} 0 {start2-2*edge} 0 {start2-edge} 1 {end2+edge} 1 {end2+2*edge} 0)
Vhold hold 0 pwl(0 0 {tmeasure} 0 {tmeasure+edge} 1 {tmeasure+24n} 1 {tmeasure+24n+edge} 0)
Bdata dataideal 0 v={v(hold)*vdd + v(pattern)*v(window)}
Xdatadrive dataideal datain vddd vssa digital_driver

* Control: reset and sample released before each burst, strobe after it
Vrst rstideal 0 pwl(0 {vdd} {release1} {vdd} {release1+edge} 0 {end1+8n} 0 {end1+8n+edge} {vdd}
+ {release2} {vdd} {release2+edge} 0 {end2+8n} 0 {end2+8n+edge} {vdd})
Vsmp smpideal 0 pwl(0 {vdd} {release1+4n} {vdd} {release1+4n+edge} 0 {end1+8n} 0 {end1+8n+edge} {vdd}
+ {release2+4n} {vdd} {release2+4n+edge} 0 {end2+8n} 0 {end2+8n+edge} {vdd})
Vstrobe strobeideal 0 pwl(0 0 {end1+4n} 0 {end1+4n+edge} {vdd} {end1+8n} {vdd} {end1+8n+edge} 0
+ {end2+4n} 0 {end2+4n+edge} {vdd} {end2+8n} {vdd} {end2+8n+edge} 0)
Xrstdrive rstideal rst_int vddd vssa digital_driver
Xsmpdrive smpideal smp vddd vssa digital_driver
Xstrobedrive strobeideal strobe vddd vssa digital_driver
Vpwrdn pwrdnideal 0 pwl(0 0 50n 0 {50n+edge} {vdd} {wake1} {vdd} {wake1+edge} 0 {sleep2} 0 {sleep2+edge} {vdd} {wake2} {vdd} {wake2+edge} 0)
Xpwrdrive pwrdnideal pwr_dn vddd vssa digital_driver

* Code 30 from static kit drivers
Vone one 0 {vdd}
Vzero zero 0 0
Xc5 zero code5 vddd vssa digital_driver
Xc4 one code4 vddd vssa digital_driver
Xc3 one code3 vddd vssa digital_driver
Xc2 one code2 vddd vssa digital_driver
Xc1 one code1 vddd vssa digital_driver
Xc0 zero code0 vddd vssa digital_driver

* Macro, with the counter's input as the load on dec
Xapc vdda vssa iref mon datain iout ioutb code5 code4 code3 code2 code1 code0 strobe rst_int smp pwr_dn dec apc_analog
Xload dec vssa vssa vddd vddd decb sky130_fd_sc_hd__inv_1

.csparam tstop={tstop} tread={tmeasure+16n} tread2={tmeasure+24n}
.csparam strobe1={end1+4n} strobe2={end2+4n} rstart1={release1+4n} rstart2={release2+4n}
.csparam decread1={end1+7n} decread2={end2+7n}
.csparam center={center} step={step} wake1={wake1} final1={end1-20n} final2={end1}
.tran 50p {tstop}
.control
set nobreak
save mon xapc.r dec gain v.xlaser.vsense#branch virefsense#branch @m.xapc.xcore.xmirror.xm2u.msky130_fd_pr__nfet_01v8[id]
set centerv = "$&center"
set firstpass = 1
repeat 2
  run
  let vxr = v(mon) - v(xapc.r)
  if $firstpass
    let mirror = @m.xapc.xcore.xmirror.xm2u.msky130_fd_pr__nfet_01v8[id]
    meas tran mirrorfinal avg mirror from=$&final1 to=$&final2
    let deviation = abs(mirror - mirrorfinal) / mirrorfinal
    meas tran settled when deviation=0.02 cross=last from=$&wake1 to=$&final2
    let settlens = (settled - wake1) * 1e9
    echo "settle_ns = $&settlens"
    set firstpass = 0
  end
  meas tran ilaser avg i(v.xlaser.vsense) from=$&tread to=$&tread2
  meas tran irefpin avg i(virefsense) from=$&tread to=$&tread2
  meas tran diffhigh find vxr at=$&strobe1
  meas tran difflow find vxr at=$&strobe2
  meas tran swinghigh max vxr from=$&rstart1 to=$&strobe1
  meas tran swinglow min vxr from=$&rstart2 to=$&strobe2
  meas tran dechigh find v(dec) at=$&decread1
  meas tran declow find v(dec) at=$&decread2
  let slope = (diffhigh - difflow) / (2 * step)
  let estimate = $centerv + step - diffhigh / slope
  let outside = abs(estimate - $centerv) gt step
  let scale = 1e6
  let milli = 1e3
  let ilaserua = ilaser * scale
  let irefua = irefpin * scale
  let highmv = diffhigh * milli
  let lowmv = difflow * milli
  let swinghighmv = swinghigh * milli
  let swinglowmv = swinglow * milli
  echo "decision_center_ua = $centerv"
  echo "decision_step_ua = $&step"
  echo "decision_ilaser_ua = $&ilaserua"
  echo "decision_iref_ua = $&irefua"
  echo "decision_diff_high_mv = $&highmv"
  echo "decision_diff_low_mv = $&lowmv"
  echo "decision_swing_high_mv = $&swinghighmv"
  echo "decision_swing_low_mv = $&swinglowmv"
  echo "decision_dec_high_v = $&dechigh"
  echo "decision_dec_low_v = $&declow"
  if outside
    set centerv = "$&estimate"
    alterparam center = $centerv
    reset
  else
    break
  end
end
.endc
.end
