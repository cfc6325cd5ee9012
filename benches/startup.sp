* Bias start-up bench
* The macro starts from its settled power-down state (the transient's
* operating point is taken with pwr_dn high), is released, and stays parked
* (rst_int and smp high, data low, code 30). Each bias node's settling time
* is the last time it lies outside 2 mV of its final level, from the release.
* The keeper's level in power-down is compared with the rest level V_R, read
* on X once the biases have settled.
.include ../circuits/apc_analog.sp
.include lib/laser.sp
.option klu

.param release=2n tstop={release+100n}

* Supplies
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Vvssa vssa 0 0
Vlaser vlaser 0 1.2
Vpd vpd 0 {vdd}
Vsupply vsupply 0 {vdd}

* Reference, laser and photodiode
Xref iref pwr_dn vsupply vssa reference_source
Vgain gain 0 1
Xlaser iout ioutb mon gain vlaser vpd laser_monitor

* Control parked, pwr_dn released once
Vpwrdn pwrdnideal 0 pwl(0 {vdd} {release} {vdd} {release+50p} 0)
Xpwrdrive pwrdnideal pwr_dn vddd vssa digital_driver
* Static pins, held through about the output resistance of the counter's buf_2
Rparkedhigh vddd parkedhigh 1.5k
Rparkedlow vssa parkedlow 1.5k

* Macro, with the counter's input as the load on dec
Xapc vdda vssa iref mon parkedlow iout ioutb parkedlow parkedhigh parkedhigh parkedhigh parkedhigh parkedlow parkedlow parkedhigh parkedhigh pwr_dn dec apc_analog
Xload dec vssa vssa vddd vddd decb sky130_fd_sc_hd__inv_1

.csparam tstop={tstop} supply={vdd}
.tran 20p {tstop} 0 200p
.control
set nobreak
save pwr_dn iref mon xapc.ncas xapc.vcb xapc.vcl xapc.vcu xapc.vkeep xapc.vload xapc.xbias.vrep
run

* Release at the macro's pwr_dn pin
let half = supply / 2
let lowtime = time + 1 * (v(pwr_dn) gt half)
let release = vecmin(lowtime)
if release ge tstop
  echo "startup: pwr_dn never fell"
  quit 1
end
let releasens = release * 1e9
echo "release_ns = $&releasens"

* Bias nodes by name
let ncas = v(xapc.ncas)
let vcb = v(xapc.vcb)
let vcl = v(xapc.vcl)
let vcu = v(xapc.vcu)
let vrep = v(xapc.xbias.vrep)
let vload = v(xapc.vload)
let vr = v(mon)
let settlefrom = tstop - 5n

* Settling of each node against its final level over the last 5 ns
* The drift from 15 ns earlier is printed, so a node still moving at the end
* shows up instead of being taken as settled.
let driftfrom = tstop - 20n
let driftto = tstop - 15n
let worst = 0
let drift = 0
foreach label iref ncas vcb vcl vcu vrep vload
  let final = 1e9
  let earlier = 1e9
  meas tran final avg $label from=$&settlefrom to=$&tstop
  meas tran earlier avg $label from=$&driftfrom to=$&driftto
  if final gt 1e8 or earlier gt 1e8
    echo "startup: no final level of $label"
    quit 1
  end
  if abs(final - earlier) * 1e3 gt drift
    let drift = abs(final - earlier) * 1e3
  end
  let outside = abs($label - final) gt 2m
  let settle = (vecmax(time * outside) - release) * 1e9
  if settle lt 0
    let settle = 0
  end
  if settle gt worst
    let worst = settle
  end
  let finalmv = final * 1e3
  echo {$label}_final_mv = $&finalmv
  echo {$label}_settle_ns = $&settle
end
echo "settle_ns = $&worst"
echo "drift_mv = $&drift"

* Keeper in power-down against the rest level
let rest = 1e9
meas tran rest avg vr from=$&settlefrom to=$&tstop
if rest gt 1e8
  echo "startup: no rest level"
  quit 1
end
let keeper = v(xapc.vkeep)[0]
let offset = (keeper - rest) * 1e3
let restmv = rest * 1e3
let keepermv = keeper * 1e3
echo "vr_mv = $&restmv"
echo "vkeep_mv = $&keepermv"
echo "keeper_offset_mv = $&offset"
.endc
.end
