* Wake-up bench
* Each run starts from the settled power-down state (the transient's
* operating point is taken with pwr_dn high), releases pwr_dn, and runs the
* counter's sequence after a release: rst_int falls 24 ns and smp 28 ns
* after release, and the first 64-bit burst starts at 32 ns. Two runs put the
* monitor current on either side of the decision point, as in the decision
* bench; the post script refers the point to that burst's own monitor
* amplitude and to the iref pin current, both read during the burst.
* The mirror's settling is read on the DAC's total output current (iout plus
* ioutb), whose units copy M1 on the same iref and ncas lines, so the bench
* reads only nets and bench-side currents and runs on an extracted core.
.include ../circuits/apc_analog.sp
.include lib/laser.sp
.option klu

.param rate=1e9 zd=0.5 nbits=64 offset=6 step=6
.param tbit={1/rate}
.param edge=50p
.param period={zd==0.5 ? 2*tbit : 4*tbit}
.param high={zd==0 ? 4*tbit-2*edge : (1-zd)*period}
.param low={zd==0 ? vdd : 0}
.param release=2n rstfall={release+24n} smpfall={release+28n}
.param start={release+32n} end={start+nbits*tbit}
.param tstop={end+9n}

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
Vgain gain 0 {1+offset/540}

* Data: the zero-density pattern through the burst window
Vpattern pattern 0 pwl(0 {low} {start} {low} {start+edge} {vdd} {start+high} {vdd} {start+high+edge} {low} {start+period} {low}) r={start}
Vwindow window 0 pwl(0 0 {start-2*edge} 0 {start-edge} 1 {end+edge} 1 {end+2*edge} 0)
Bdata dataideal 0 v={v(pattern)*v(window)}
Xdatadrive dataideal datain vddd vssa digital_driver

* Control: parked until the release sequence, strobe after the burst
Vpwrdn pwrdnideal 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
Vrst rstideal 0 pwl(0 {vdd} {rstfall} {vdd} {rstfall+edge} 0)
Vsmp smpideal 0 pwl(0 {vdd} {smpfall} {vdd} {smpfall+edge} 0)
Vstrobe strobeideal 0 pwl(0 0 {end+4n} 0 {end+4n+edge} {vdd} {end+8n} {vdd} {end+8n+edge} 0)
Xpwrdrive pwrdnideal pwr_dn vddd vssa digital_driver
Xrstdrive rstideal rst_int vddd vssa digital_driver
Xsmpdrive smpideal smp vddd vssa digital_driver
Xstrobedrive strobeideal strobe vddd vssa digital_driver

* Code 30, held through about the output resistance of the counter's buf_2
Rcodehigh vddd codehigh 1.5k
Rcodelow vssa codelow 1.5k

* Macro, with the counter's input as the load on dec
Xapc vdda vssa iref mon datain iout ioutb codelow codehigh codehigh codehigh codehigh codelow strobe rst_int smp pwr_dn dec apc_analog
Xload dec vssa vssa vddd vddd decb sky130_fd_sc_hd__inv_1

.csparam tstop={tstop} release={release} start={start} end={end} tstrobe={end+4n} tdecision={end+7n}
.csparam step={step} period={period} high={high} settlefrom={end-30n}
.tran 20p {tstop} 0 100p
.control
set nobreak
save mon xapc.r dec gain v.xlaser.vsense#branch v.xlaser.vdummy#branch virefsense#branch
let center = 0
let pass = 0
let tries = 0
while tries lt 2
  let tries = tries + 1
  foreach side 1 -1
    let offsetnow = center + $side * step
    set offsetv = "$&offsetnow"
    alterparam offset = $offsetv
    reset
    run
    let pass = pass + 1

    * Monitor amplitude on the flat part of each one of the burst
    let monitor = v.xlaser.vsense#branch * v(gain)
    let peak = vecmax(monitor)
    let onset = 1e9
    meas tran onset when monitor=peak/2 rise=1 from=$&start to=$&end
    if onset gt 1e8
      echo "wakeup: no monitor pulse in the burst"
      quit 1
    end
    let phase = (time - onset) - period * floor((time - onset) / period)
    let flat = (phase gt 0.25 * high) * (phase lt 0.75 * high) * (time gt onset) * (time lt end)
    let weighted = monitor * flat
    let charge = 1e9
    let span = 1e9
    let pin = 1e9
    let diff = 1e9
    let decision = 1e9
    meas tran charge integ weighted from=$&start to=$&end
    meas tran span integ flat from=$&start to=$&end
    meas tran pin avg virefsense#branch from=$&start to=$&end
    let vxr = v(mon) - v(xapc.r)
    meas tran diff find vxr at=$&tstrobe
    meas tran decision find v(dec) at=$&tdecision
    if charge gt 1e8 or span gt 1e8 or span le 0 or pin gt 1e8 or diff gt 1e8 or decision gt 1e8
      echo "wakeup: a burst figure could not be measured"
      quit 1
    end
    let amplitude = charge / span * 1e6
    let pinua = pin * 1e6
    let diffmv = diff * 1e3
    echo "wake_pass = $&pass"
    echo "wake_offset_ua = $offsetv"
    echo "wake_amplitude_ua = $&amplitude"
    echo "wake_iref_ua = $&pinua"
    echo "wake_diff_mv = $&diffmv"
    echo "wake_dec_v = $&decision"
    if $side gt 0
      let diffhigh = diffmv
      set diffhighv = "$&diffmv"
    end

    * Mirror settling on the DAC's total current, once, before the burst
    if pass eq 1
      let total = v.xlaser.vsense#branch + v.xlaser.vdummy#branch
      let final = 1e9
      meas tran final avg total from=$&settlefrom to=$&end
      if final gt 1e8
        echo "wakeup: no final DAC current"
        quit 1
      end
      let outside = (abs(total - final) gt 0.02 * abs(final)) * (time lt start)
      let settle = (vecmax(time * outside) - release) * 1e9
      if settle lt 0
        let settle = 0
      end
      let finalua = final * 1e6
      echo "dac_final_ua = $&finalua"
      echo "settle_ns = $&settle"
    end
  end

  * Move the pair onto the point when it falls outside
  let highmv = $diffhighv
  let slope = (highmv - diffmv) / (2 * step)
  if slope le 0
    break
  end
  let estimate = center + step - highmv / slope
  if abs(estimate - center) le step
    break
  end
  let center = estimate
end
.endc
.end
