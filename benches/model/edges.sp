* Model bench: edge charge, mirror current and capacitance of X
* Two short bursts at 1 Gb/s and code 30, one with the monitor current 18 uA
* above the laser's settled code-30 current and one 18 uA below it. Each burst
* is six isolated ones (1010...) and then one long run of sixteen ones. X - R
* is printed in the middle of each one and of each zero between D's own
* crossings of mid-supply, and its slope through the middle of the long run.
* The model's command splits these into integration, charge per edge and
* mirror current.
.include ../../circuits/apc_analog.sp
.include ../lib/laser.sp
.option klu

.param step=18 pulses=6 ones=16
.param tbit=1n edge=50p
.param burstbits={2*pulses+ones}

* Timeline as the counter's: release, sample 4 ns later, data 8 ns later,
* reset 8 ns after the last bit, next release 32 ns after the last bit.
* Data is held high for the first 6 ns, so the operating point holds the
* settled code-30 laser current, read over 1 to 5 ns.
.param tread=1n tread2=5n holdend=6n
.param release1=30n start1={release1+8n} end1={start1+burstbits*tbit}
.param release2={end1+32n} start2={release2+8n} end2={start2+burstbits*tbit}
.param tstop={end2+2n}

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
Vgain gain 0 pwl(0 {1+step/540} {release2-16n} {1+step/540} {release2-15n} {1-step/540})

* Data: isolated ones, then the long run, in each burst
* The pulse train's period is two bits, and the second burst starts a whole
* number of periods after the first.
Vpulse pulse 0 pulse(0 1 {start1} {edge} {edge} {tbit-edge} {2*tbit})
Vpulsewindow pulsewindow 0 pwl(0 0 {start1-2*edge} 0 {start1-edge} 1
+ {start1+(2*pulses-0.5)*tbit} 1 {start1+(2*pulses-0.5)*tbit+edge} 0
+ {start2-2*edge} 0 {start2-edge} 1
+ {start2+(2*pulses-0.5)*tbit} 1 {start2+(2*pulses-0.5)*tbit+edge} 0)
Vrun run 0 pwl(0 0 {start1+2*pulses*tbit} 0 {start1+2*pulses*tbit+edge} 1 {end1} 1 {end1+edge} 0
+ {start2+2*pulses*tbit} 0 {start2+2*pulses*tbit+edge} 1 {end2} 1 {end2+edge} 0)
Vhold hold 0 pwl(0 1 {holdend} 1 {holdend+edge} 0)
Bdata dataideal 0 v={vdd * max(v(hold), max(v(pulse) * v(pulsewindow), v(run)))}
Xdatadrive dataideal datain vddd vssa digital_driver

* Control: node parked until each release
Vrst rstideal 0 pwl(0 {vdd} {release1} {vdd} {release1+edge} 0 {end1+8n} 0 {end1+8n+edge} {vdd}
+ {release2} {vdd} {release2+edge} 0)
Vsmp smpideal 0 pwl(0 {vdd} {release1+4n} {vdd} {release1+4n+edge} 0 {end1+8n} 0 {end1+8n+edge} {vdd}
+ {release2+4n} {vdd} {release2+4n+edge} 0)
Xrstdrive rstideal rst_int vddd vssa digital_driver
Xsmpdrive smpideal smp vddd vssa digital_driver
Vstrobe strobe 0 0
Vpwrdn pwr_dn 0 0

* Code 30, each bit held through the counter driver's output resistance
Rcodehigh vddd codehigh 1.5k
Rcodelow vssa codelow 1.5k

* Macro, with the counter's input as the load on dec
Xapc vdda vssa iref mon datain iout ioutb codelow codehigh codehigh codehigh codehigh codelow strobe rst_int smp pwr_dn dec apc_analog
Xload dec vssa vssa vddd vddd decb sky130_fd_sc_hd__inv_1

.csparam tread={tread} tread2={tread2} start1={start1} start2={start2}
.csparam pulses={pulses} ones={ones} tbit={tbit} supply={vdd} step={step}
.tran 50p {tstop} 0 200p
.control
set nobreak
save mon xapc.r xapc.d gain v.xlaser.vsense#branch virefsense#branch
run
let vxr = v(mon) - v(xapc.r)
let imon = i(v.xlaser.vsense) * v(gain)
let milli = 1e3
let micro = 1e6
let half = supply / 2

* Settled code-30 laser current and reference pin current
meas tran ilaser avg i(v.xlaser.vsense) from=$&tread to=$&tread2
meas tran irefpin avg i(virefsense) from=$&tread to=$&tread2
let ilaserua = ilaser * micro
let irefua = irefpin * micro
echo "edges_ilaser_ua = $&ilaserua"
echo "edges_iref_ua = $&irefua"
echo "edges_step_ua = $&step"

* Each one: D's crossings, X - R in the middle of the zero before it and in
* its own middle. The zero before the first one is read just before the
* burst's first bit, and the long run's own crossings close the last isolated
* one. A failed measure keeps its old value, so each crossing is checked
* against its own window before it is printed.
echo "edges_pulses = $&pulses"
let burst = 1
while burst le 2
  if burst = 1
    let start = start1
  else
    let start = start2
  end
  let lastfall = start - 0.1n
  let k = 0
  while k le pulses
    let index = 100 * burst + k
    let from = start + 2 * k * tbit - 0.3n
    let width = tbit
    if k = pulses
      let width = ones * tbit
    end
    let drise = -1
    let dfall = -1
    meas tran drise when v(xapc.d)=$&half rise=1 td=$&from
    meas tran dfall when v(xapc.d)=$&half fall=1 td=$&drise
    if drise lt from or drise gt from + 1.3n or dfall lt drise + width - 0.3n or dfall gt drise + width + 0.6n
      echo "edges_rise_ns_$&index = missing"
    else
      let before = (lastfall + drise) / 2
      if k = 0
        let before = lastfall
      end
      let middle = (drise + dfall) / 2
      meas tran ubefore find vxr at=$&before
      meas tran umiddle find vxr at=$&middle
      let risens = drise * 1e9
      let fallns = dfall * 1e9
      let beforens = before * 1e9
      let ubeforemv = ubefore * milli
      let umiddlemv = umiddle * milli
      echo "edges_rise_ns_$&index = $&risens"
      echo "edges_fall_ns_$&index = $&fallns"
      echo "edges_before_ns_$&index = $&beforens"
      echo "edges_before_mv_$&index = $&ubeforemv"
      echo "edges_middle_mv_$&index = $&umiddlemv"
    end
    let lastfall = dfall
    let k = k + 1
  end

  * Slope and monitor current through the middle of the long run
  let slopefrom = drise + 3n
  let slopeto = dfall - 1n
  meas tran uslopefrom find vxr at=$&slopefrom
  meas tran uslopeto find vxr at=$&slopeto
  meas tran imonrun avg imon from=$&slopefrom to=$&slopeto
  let slope = (uslopeto - uslopefrom) / (slopeto - slopefrom) * 1e-6
  let imonua = imonrun * micro
  echo "edges_slope_mv_per_ns_$&burst = $&slope"
  echo "edges_imon_ua_$&burst = $&imonua"
  let burst = burst + 1
end
.endc
.end
