* Decision-point bench
* Two 64-bit bursts straddle the decision point: the monitor current is the
* settled code-30 laser current times (1 + offset / 540 uA), with offsets of
* center +12 uA and center -12 uA. X - R at each strobe is printed, and the
* post script interpolates the point to the latch's own trip voltage, which a
* search of eleven strobes finds in the same run before the bursts. When the
* point falls outside the pair, the run goes on with a third and a fourth
* burst at the pair moved onto the point; otherwise it stops after the second.
.include ../circuits/apc_analog.sp
.include lib/laser.sp
.option klu

.param rate=1e9 zd=0.5 nbits=64 center=0 step=12
.param tbit={1/rate}
.param edge=50p
.param period={zd==0.5 ? 2*tbit : 4*tbit}
.param high={zd==0 ? 4*tbit-2*edge : (1-zd)*period}
.param low={zd==0 ? vdd : 0}

* Timeline: laser current, trip search, two bursts, and two more if needed
* Data starts high, so the operating point holds the settled code-30 laser
* current, read over the first 5 ns while the node is parked. The node is then
* released for the search and parked again for 48 ns: after 24 ns, the first
* burst at ss_cold still ended 0.9 mV away from a later burst at the same
* current, and after 48 ns within 0.3 mV. Bursts start 40 ns after the last
* one ended, a whole number of pattern periods at every rate.
.param tread=1n tread2=5n holdend=6n
.param searchrelease=10n searchstrobe=17n searchcycle=7n searchhigh=2n searchstrobes=11
.param searchend={searchstrobe+searchstrobes*searchcycle}
.param release1={searchend+48n} start1={release1+8n} end1={start1+nbits*tbit}
.param release2={end1+32n} start2={release2+8n} end2={start2+nbits*tbit}
.param release3={end2+32n} start3={release3+8n} end3={start3+nbits*tbit}
.param release4={end3+32n} start4={release4+8n} end4={start4+nbits*tbit}
.param tcheck={end2+7n} tstop={end4+7n}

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
Xlaser iout ioutb mon gain vlaser vpd laser_monitor
* The pair's center is a plain source, so that the run can move it after the second burst
Vcenter centerua 0 {center}
Vside side 0 pwl(0 1 {release2-16n} 1 {release2-15n} -1 {release3-16n} -1 {release3-15n} 1 {release4-16n} 1 {release4-15n} -1)
Bgain gain 0 v = 1 + (v(centerua) + v(side) * {step}) / 540

* Trip search charge
* Light pulses between the search strobes move X by 16 mV, then 0.6 times as
* much each time, down while dec is high and up while it is low. The steps
* shrink by less than half, so later strobes can undo an early one that the
* latch's history decided wrong: halving steps could not, when the first
* strobe decided high 1 mV under a trip point in one ss_cold mismatch sample.
* The photodiode's own capacitance takes the charge, so X and R keep their
* real loads; the search reads X - R itself, so the steps need not be exact.
.param searchcharge={16m*10.6p/0.9n}
Vsearch search 0 pwl(0 0
+ {searchstrobe+searchhigh+1n} 0 {searchstrobe+searchhigh+1n+0.1n} 1 {searchstrobe+searchhigh+1n+0.9n} 1 {searchstrobe+searchhigh+1n+1n} 0
+ {searchstrobe+1*searchcycle+searchhigh+1n} 0 {searchstrobe+1*searchcycle+searchhigh+1n+0.1n} 0.6 {searchstrobe+1*searchcycle+searchhigh+1n+0.9n} 0.6 {searchstrobe+1*searchcycle+searchhigh+1n+1n} 0
+ {searchstrobe+2*searchcycle+searchhigh+1n} 0 {searchstrobe+2*searchcycle+searchhigh+1n+0.1n} 0.36 {searchstrobe+2*searchcycle+searchhigh+1n+0.9n} 0.36 {searchstrobe+2*searchcycle+searchhigh+1n+1n} 0
+ {searchstrobe+3*searchcycle+searchhigh+1n} 0 {searchstrobe+3*searchcycle+searchhigh+1n+0.1n} 0.216 {searchstrobe+3*searchcycle+searchhigh+1n+0.9n} 0.216 {searchstrobe+3*searchcycle+searchhigh+1n+1n} 0
+ {searchstrobe+4*searchcycle+searchhigh+1n} 0 {searchstrobe+4*searchcycle+searchhigh+1n+0.1n} 0.1296 {searchstrobe+4*searchcycle+searchhigh+1n+0.9n} 0.1296 {searchstrobe+4*searchcycle+searchhigh+1n+1n} 0
+ {searchstrobe+5*searchcycle+searchhigh+1n} 0 {searchstrobe+5*searchcycle+searchhigh+1n+0.1n} 0.07776 {searchstrobe+5*searchcycle+searchhigh+1n+0.9n} 0.07776 {searchstrobe+5*searchcycle+searchhigh+1n+1n} 0
+ {searchstrobe+6*searchcycle+searchhigh+1n} 0 {searchstrobe+6*searchcycle+searchhigh+1n+0.1n} 0.046656 {searchstrobe+6*searchcycle+searchhigh+1n+0.9n} 0.046656 {searchstrobe+6*searchcycle+searchhigh+1n+1n} 0
+ {searchstrobe+7*searchcycle+searchhigh+1n} 0 {searchstrobe+7*searchcycle+searchhigh+1n+0.1n} 0.0279936 {searchstrobe+7*searchcycle+searchhigh+1n+0.9n} 0.0279936 {searchstrobe+7*searchcycle+searchhigh+1n+1n} 0
+ {searchstrobe+8*searchcycle+searchhigh+1n} 0 {searchstrobe+8*searchcycle+searchhigh+1n+0.1n} 0.0167962 {searchstrobe+8*searchcycle+searchhigh+1n+0.9n} 0.0167962 {searchstrobe+8*searchcycle+searchhigh+1n+1n} 0
+ {searchstrobe+9*searchcycle+searchhigh+1n} 0 {searchstrobe+9*searchcycle+searchhigh+1n+0.1n} 0.0100777 {searchstrobe+9*searchcycle+searchhigh+1n+0.9n} 0.0100777 {searchstrobe+9*searchcycle+searchhigh+1n+1n} 0)
Bsearch vpd mon I = {searchcharge} * v(search) * (1 - 2 * v(dec) / {vdd})

* Data: fixed pattern in two burst windows, after the hold-high window
Vpattern pattern 0 pwl(0 {low} {start1} {low} {start1+edge} {vdd} {start1+high} {vdd} {start1+high+edge} {low} {start1+period} {low}) r={start1}
Vwindow window 0 pwl(0 0 {start1-2*edge} 0 {start1-edge} 1 {end1+edge} 1 {end1+2*edge} 0
+ {start2-2*edge} 0 {start2-edge} 1 {end2+edge} 1 {end2+2*edge} 0
+ {start3-2*edge} 0 {start3-edge} 1 {end3+edge} 1 {end3+2*edge} 0
+ {start4-2*edge} 0 {start4-edge} 1 {end4+edge} 1 {end4+2*edge} 0)
Vhold hold 0 pwl(0 1 {holdend} 1 {holdend+edge} 0)
Bdata dataideal 0 v={v(hold)*vdd + v(pattern)*v(window)}
Xdatadrive dataideal datain vddd vssa digital_driver

* Control: reset and sample released for the search and before each burst
* The strobe runs eleven times in the search, each time after 5 ns low, as long
* as the latch needs to forget its last decision, and once after each burst.
* One more strobe, whose decision is not read, leads the search, because the
* first strobe after a long rest decided apart from the later ones by 0.7 mV
* in one ss_cold mismatch sample.
Vrst rstideal 0 pwl(0 {vdd} {searchrelease} {vdd} {searchrelease+edge} 0 {searchend} 0 {searchend+edge} {vdd}
+ {release1} {vdd} {release1+edge} 0 {end1+8n} 0 {end1+8n+edge} {vdd}
+ {release2} {vdd} {release2+edge} 0 {end2+8n} 0 {end2+8n+edge} {vdd}
+ {release3} {vdd} {release3+edge} 0 {end3+8n} 0 {end3+8n+edge} {vdd}
+ {release4} {vdd} {release4+edge} 0 {end4+8n} 0 {end4+8n+edge} {vdd})
Vsmp smpideal 0 pwl(0 {vdd} {searchrelease+4n} {vdd} {searchrelease+4n+edge} 0 {searchend} 0 {searchend+edge} {vdd}
+ {release1+4n} {vdd} {release1+4n+edge} 0 {end1+8n} 0 {end1+8n+edge} {vdd}
+ {release2+4n} {vdd} {release2+4n+edge} 0 {end2+8n} 0 {end2+8n+edge} {vdd}
+ {release3+4n} {vdd} {release3+4n+edge} 0 {end3+8n} 0 {end3+8n+edge} {vdd}
+ {release4+4n} {vdd} {release4+4n+edge} 0 {end4+8n} 0 {end4+8n+edge} {vdd})
Vstrobe strobeideal 0 pwl(0 0
+ {searchstrobe-searchcycle} 0 {searchstrobe-searchcycle+edge} {vdd} {searchstrobe-searchcycle+searchhigh} {vdd} {searchstrobe-searchcycle+searchhigh+edge} 0
+ {searchstrobe} 0 {searchstrobe+edge} {vdd} {searchstrobe+searchhigh} {vdd} {searchstrobe+searchhigh+edge} 0
+ {searchstrobe+1*searchcycle} 0 {searchstrobe+1*searchcycle+edge} {vdd} {searchstrobe+1*searchcycle+searchhigh} {vdd} {searchstrobe+1*searchcycle+searchhigh+edge} 0
+ {searchstrobe+2*searchcycle} 0 {searchstrobe+2*searchcycle+edge} {vdd} {searchstrobe+2*searchcycle+searchhigh} {vdd} {searchstrobe+2*searchcycle+searchhigh+edge} 0
+ {searchstrobe+3*searchcycle} 0 {searchstrobe+3*searchcycle+edge} {vdd} {searchstrobe+3*searchcycle+searchhigh} {vdd} {searchstrobe+3*searchcycle+searchhigh+edge} 0
+ {searchstrobe+4*searchcycle} 0 {searchstrobe+4*searchcycle+edge} {vdd} {searchstrobe+4*searchcycle+searchhigh} {vdd} {searchstrobe+4*searchcycle+searchhigh+edge} 0
+ {searchstrobe+5*searchcycle} 0 {searchstrobe+5*searchcycle+edge} {vdd} {searchstrobe+5*searchcycle+searchhigh} {vdd} {searchstrobe+5*searchcycle+searchhigh+edge} 0
+ {searchstrobe+6*searchcycle} 0 {searchstrobe+6*searchcycle+edge} {vdd} {searchstrobe+6*searchcycle+searchhigh} {vdd} {searchstrobe+6*searchcycle+searchhigh+edge} 0
+ {searchstrobe+7*searchcycle} 0 {searchstrobe+7*searchcycle+edge} {vdd} {searchstrobe+7*searchcycle+searchhigh} {vdd} {searchstrobe+7*searchcycle+searchhigh+edge} 0
+ {searchstrobe+8*searchcycle} 0 {searchstrobe+8*searchcycle+edge} {vdd} {searchstrobe+8*searchcycle+searchhigh} {vdd} {searchstrobe+8*searchcycle+searchhigh+edge} 0
+ {searchstrobe+9*searchcycle} 0 {searchstrobe+9*searchcycle+edge} {vdd} {searchstrobe+9*searchcycle+searchhigh} {vdd} {searchstrobe+9*searchcycle+searchhigh+edge} 0
+ {searchstrobe+10*searchcycle} 0 {searchstrobe+10*searchcycle+edge} {vdd} {searchstrobe+10*searchcycle+searchhigh} {vdd} {searchstrobe+10*searchcycle+searchhigh+edge} 0
+ {end1+4n} 0 {end1+4n+edge} {vdd} {end1+8n} {vdd} {end1+8n+edge} 0
+ {end2+4n} 0 {end2+4n+edge} {vdd} {end2+8n} {vdd} {end2+8n+edge} 0
+ {end3+4n} 0 {end3+4n+edge} {vdd} {end3+8n} {vdd} {end3+8n+edge} 0
+ {end4+4n} 0 {end4+4n+edge} {vdd} {end4+8n} {vdd} {end4+8n+edge} 0)
Xrstdrive rstideal rst_int vddd vssa digital_driver
Xsmpdrive smpideal smp vddd vssa digital_driver
Xstrobedrive strobeideal strobe vddd vssa digital_driver
Vpwrdn pwr_dn 0 0

* Code 30
* The code does not move, so each bit is held through 1.5 kohm, about the
* output resistance of the counter's buf_2 at rest, in place of a driver
* whose transistors would add to every time step.
Rcodehigh vddd codehigh 1.5k
Rcodelow vssa codelow 1.5k

* Macro, with the counter's input as the load on dec
Xapc vdda vssa iref mon datain iout ioutb codelow codehigh codehigh codehigh codehigh codelow strobe rst_int smp pwr_dn dec apc_analog
Xload dec vssa vssa vddd vddd decb sky130_fd_sc_hd__inv_1

* Replica of the mirror's output cascode
* Copies of the cascode's drain, gate and source nets drive a kit device of the
* same size on the bench, whose saturation voltage then follows the real one
* through the burst. It reads nets only, so it serves the drawn core as well.
Ecasd replicad 0 xapc.xcore.a 0 1
Ecasg replicag 0 xapc.ncas 0 1
Ecass replicas 0 xapc.xcore.m2mid 0 1
XMreplica replicad replicag replicas vssa sky130_fd_pr__nfet_01v8 W=150 L=0.5 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ as the cascode XM2C

.csparam tcheck={tcheck} tread={tread} tread2={tread2}
.csparam strobe1={end1+4n} strobe2={end2+4n} strobe3={end3+4n} strobe4={end4+4n}
.csparam rstart1={release1+4n} rstart2={release2+4n} rstart3={release3+4n} rstart4={release4+4n}
.csparam decread1={end1+6.5n} decread2={end2+6.5n} decread3={end3+6.5n} decread4={end4+6.5n}
.csparam searchstrobe={searchstrobe} searchcycle={searchcycle} searchhigh={searchhigh} searchstrobes={searchstrobes}
.csparam start1={start1} end1={end1} period={period} high={high} zd={zd} nbits={nbits} tbit={tbit}
.csparam center={center} step={step} supply={vdd}
.tran 50p {tstop} 0 200p
.control
set nobreak
save mon iref xapc.r dec xapc.d xapc.xcore.a xapc.xcore.m2mid @m.xmreplica.msky130_fd_pr__nfet_01v8[vdsat] v.xlaser.vsense#branch virefsense#branch
let scale = 1e6
let milli = 1e3

* Run to the end of the second burst
stop when time > $&tcheck
run
delete all
let vxr = v(mon) - v(xapc.r)

* Laser and reference currents
meas tran ilaser avg i(v.xlaser.vsense) from=$&tread to=$&tread2
meas tran irefpin avg i(virefsense) from=$&tread to=$&tread2
let ilaserua = ilaser * scale
let irefua = irefpin * scale
echo "decision_ilaser_ua = $&ilaserua"
echo "decision_iref_ua = $&irefua"
echo "decision_supply_v = $&supply"

* Trip search: X - R before each strobe, dec after it
let k = 0
let triphigh = 1
let triplow = -1
while k lt searchstrobes
  let before = searchstrobe + k * searchcycle - 1e-10
  let after = searchstrobe + k * searchcycle + searchhigh - 1e-10
  meas tran searchdiff find vxr at=$&before
  meas tran searchdec find v(dec) at=$&after
  let searchmv = searchdiff * milli
  echo "decision_search_mv_$&k = $&searchmv"
  echo "decision_search_dec_$&k = $&searchdec"
  if searchdec gt supply / 2
    if searchdiff lt triphigh
      let triphigh = searchdiff
    end
  else
    if searchdiff gt triplow
      let triplow = searchdiff
    end
  end
  let k = k + 1
end
let trip = (triphigh + triplow) / 2

* Each pair: X - R at the strobes, swing, decisions
let centerua = center
let pair = 1
while pair le 2
  if pair = 1
    let strobehigh = strobe1
    let strobelow = strobe2
    let rstarthigh = rstart1
    let rstartlow = rstart2
    let decreadhigh = decread1
    let decreadlow = decread2
  else
    let strobehigh = strobe3
    let strobelow = strobe4
    let rstarthigh = rstart3
    let rstartlow = rstart4
    let decreadhigh = decread3
    let decreadlow = decread4
  end
  meas tran diffhigh find vxr at=$&strobehigh
  meas tran difflow find vxr at=$&strobelow
  meas tran swinghigh max vxr from=$&rstarthigh to=$&strobehigh
  meas tran swinglow min vxr from=$&rstartlow to=$&strobelow
  meas tran dechigh find v(dec) at=$&decreadhigh
  meas tran declow find v(dec) at=$&decreadlow
  let slope = (diffhigh - difflow) / (2 * step)
  let estimate = centerua + step - (diffhigh - trip) / slope
  let outside = abs(estimate - centerua) gt step
  let highmv = diffhigh * milli
  let lowmv = difflow * milli
  let swinghighmv = swinghigh * milli
  let swinglowmv = swinglow * milli
  echo "decision_center_ua = $&centerua"
  echo "decision_step_ua = $&step"
  echo "decision_diff_high_mv = $&highmv"
  echo "decision_diff_low_mv = $&lowmv"
  echo "decision_swing_high_mv = $&swinghighmv"
  echo "decision_swing_low_mv = $&swinglowmv"
  echo "decision_dec_high_v = $&dechigh"
  echo "decision_dec_low_v = $&declow"

  * Move the pair onto the point and run two more bursts
  if pair = 1
    if outside
      let centerua = estimate
      alter vcenter dc = $&centerua
      resume
      let vxr = v(mon) - v(xapc.r)
    else
      let pair = 2
    end
  end
  let pair = pair + 1
end

* Hand-over of A in the first burst
* Each pattern period is read from its own one: A in the middle of the one,
* A in the middle of the zeros, and A's lowest point over the period. The
* middles are taken between D's own crossings of mid-supply, because D lags
* the bench's data by 0.35 to 0.55 ns and a middle taken from the bench's
* timing falls on the hand-over at the end of a short one.
let vds = v(xapc.xcore.a) - v(xapc.xcore.m2mid)
let cascode = vds - @m.xmreplica.msky130_fd_pr__nfet_01v8[vdsat]
let burstend = end1 + 1e-9
meas tran cascodemargin min cascode from=$&start1 to=$&burstend
let cascodemv = cascodemargin * milli
echo "decision_cascode_margin_mv = $&cascodemv"
echo "decision_zero_density = $&zd"

* Laser current at mid-bit of every one of the first burst, against its
* settled value in the hold-high window, and iref at mid-bit of every bit.
* Mid-bit is taken from D's first rise, since the DAC pair follows D. iref's
* spikes at the edges, under 100 ps wide, are printed apart as iref_spike_mv.
let halfsupply = supply / 2
meas tran dfirst when v(xapc.d)=$&halfsupply rise=1 td=$&start1
let lag = dfirst - start1
if lag lt 0 or lag gt period
  echo "decision_laser_dev_high_pct = missing"
  echo "decision_laser_dev_low_pct = missing"
  echo "decision_iref_ripple_mv = missing"
else
  let devhigh = -100
  let devlow = 100
  let irefhigh = -100
  let ireflow = 100
  let b = 0
  while b lt nbits
    let mid = start1 + lag + (b + 0.5) * tbit
    meas tran irefbit find v(iref) at=$&mid
    if irefbit gt irefhigh
      let irefhigh = irefbit
    end
    if irefbit lt ireflow
      let ireflow = irefbit
    end
    let phase = b * tbit - floor(b * tbit / period + 1e-6) * period
    if phase lt high - tbit / 2
      meas tran ibit find i(v.xlaser.vsense) at=$&mid
      let dev = (ibit / ilaser - 1) * 100
      if dev gt devhigh
        let devhigh = dev
      end
      if dev lt devlow
        let devlow = dev
      end
    end
    let b = b + 1
  end
  let rippleimv = (irefhigh - ireflow) * milli
  echo "decision_laser_dev_high_pct = $&devhigh"
  echo "decision_laser_dev_low_pct = $&devlow"
  echo "decision_iref_ripple_mv = $&rippleimv"
end
meas tran irefmax max v(iref) from=$&start1 to=$&end1
meas tran irefmin min v(iref) from=$&start1 to=$&end1
let spikemv = (irefmax - irefmin) * milli
echo "decision_iref_spike_mv = $&spikemv"
if zd gt 0
  let periods = nbits * tbit / period
  let p = 0
  while p lt periods
    let from = start1 + p * period
    let drise = -1
    let dfall = -1
    meas tran drise when v(xapc.d)=$&halfsupply rise=1 td=$&from
    meas tran dfall when v(xapc.d)=$&halfsupply fall=1 td=$&drise
    * A failed measure keeps its old value, so check that the edges are this period's
    if drise lt from or drise gt from + high or dfall lt drise or dfall gt drise + period
      echo "decision_hold_mv_$&p = missing"
      echo "decision_dip_mv_$&p = missing"
    else
      let to = drise + period
      let onemid = (drise + dfall) / 2
      let zeromid = (dfall + to) / 2
      meas tran aone find v(xapc.xcore.a) at=$&onemid
      meas tran azero find v(xapc.xcore.a) at=$&zeromid
      meas tran alow min v(xapc.xcore.a) from=$&drise to=$&to
      let holdmv = (azero - aone) * milli
      let dipmv = (aone - alow) * milli
      echo "decision_hold_mv_$&p = $&holdmv"
      echo "decision_dip_mv_$&p = $&dipmv"
    end
    let p = p + 1
  end
end
.endc
.end
