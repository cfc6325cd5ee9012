* Overload bench
* All ones at 500 Mb/s for 64 bits, first at code 63 (monitor current twice
* the reference) and then at code 0 (no monitor current). The clamps must hold
* X between the rails, and the mirror must stay saturated under the lower
* clamp.
* X is read on the mon net. The mirror margin takes the Vdsat of the output
* unit and cascode from bench replicas on the core's nets, so the bench reads
* only nets and bench-side devices and serves the drawn core as well.
.include ../circuits/apc_analog.sp
.include lib/laser.sp
.option klu

.param rate=5e8 nbits=64 edge=50p
.param tbit={1/rate}
.param release1=40n start1={release1+8n} end1={start1+nbits*tbit}
.param release2={end1+32n} start2={release2+8n} end2={start2+nbits*tbit}
.param tstop={end2+9n}

Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Vvssa vssa 0 0
Vlaser vlaser 0 1.2
Vpd vpd 0 {vdd}
Vsupply vsupply 0 {vdd}
Vpwrdn pwr_dn 0 0
Xref iref pwr_dn vsupply vssa reference_source
Vgain gain 0 1
Xlaser iout ioutb mon gain vlaser vpd laser_monitor

* Data high through each burst
Vdata dataideal 0 pwl(0 0 {start1} 0 {start1+edge} {vdd} {end1} {vdd} {end1+edge} 0 {start2} 0 {start2+edge} {vdd} {end2} {vdd} {end2+edge} 0)
Xdatadrive dataideal datain vddd vssa digital_driver
Vrst rstideal 0 pwl(0 {vdd} {release1} {vdd} {release1+edge} 0 {end1+8n} 0 {end1+8n+edge} {vdd}
+ {release2} {vdd} {release2+edge} 0 {end2+8n} 0 {end2+8n+edge} {vdd})
Vsmp smpideal 0 pwl(0 {vdd} {release1+4n} {vdd} {release1+4n+edge} 0 {end1+8n} 0 {end1+8n+edge} {vdd}
+ {release2+4n} {vdd} {release2+4n+edge} 0 {end2+8n} 0 {end2+8n+edge} {vdd})
Vstrobe strobeideal 0 pwl(0 0 {end1+4n} 0 {end1+4n+edge} {vdd} {end1+8n} {vdd} {end1+8n+edge} 0
+ {end2+4n} 0 {end2+4n+edge} {vdd} {end2+8n} {vdd} {end2+8n+edge} 0)
Xrstdrive rstideal rst_int vddd vssa digital_driver
Xsmpdrive smpideal smp vddd vssa digital_driver
Xstrobedrive strobeideal strobe vddd vssa digital_driver

* Code 63 in the first burst, 0 in the second
Vcode codeideal 0 pwl(0 {vdd} {end1+16n} {vdd} {end1+16n+edge} 0)
* One driver for all six bits, since they move together between the bursts
Xcodedrive codeideal code vddd vssa digital_driver

Xapc vdda vssa iref mon datain iout ioutb code code code code code code strobe rst_int smp pwr_dn dec apc_analog
Xload dec vssa vssa vddd vddd decb sky130_fd_sc_hd__inv_1

* Replicas of the mirror's output unit and cascode
* Copies of each device's terminal nets drive a kit device of the same size on
* the bench, whose saturation voltage then follows the real one through the
* bursts.
Eunitd unitd 0 xapc.xcore.m2mid 0 1
Eunitg unitg 0 iref 0 1
XMreplicaunit unitd unitg vssa vssa sky130_fd_pr__nfet_01v8 W=150 L=1 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ as the mirror's output unit XM2U
Ecasd casd 0 xapc.xcore.a 0 1
Ecasg casg 0 xapc.ncas 0 1
Ecass cass 0 xapc.xcore.m2mid 0 1
XMreplicacas casd casg cass vssa sky130_fd_pr__nfet_01v8 W=150 L=0.5 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ as the mirror's output cascode XM2C

.csparam from1={start1} to1={end1+4n} from2={start2} to2={end2+4n} tstop={tstop} supply={vdd}
.tran 50p {tstop}
.control
set nobreak
save mon xapc.xcore.a xapc.xcore.m2mid @m.xmreplicacas.msky130_fd_pr__nfet_01v8[vdsat] @m.xmreplicaunit.msky130_fd_pr__nfet_01v8[vdsat]
run
meas tran xhigh max v(mon) from=$&from1 to=$&to1
meas tran xlow min v(mon) from=$&from2 to=$&to2
let cascode = v(xapc.xcore.a) - v(xapc.xcore.m2mid) - @m.xmreplicacas.msky130_fd_pr__nfet_01v8[vdsat]
let bottom = v(xapc.xcore.m2mid) - @m.xmreplicaunit.msky130_fd_pr__nfet_01v8[vdsat]
meas tran cascodemargin min cascode from=$&from2 to=$&to2
meas tran bottommargin min bottom from=$&from2 to=$&to2
let xhighmv = xhigh * 1e3
let xlowmv = xlow * 1e3
let headroommv = (supply - xhigh) * 1e3
let marginmv = cascodemargin * 1e3
if bottommargin lt cascodemargin
  let marginmv = bottommargin * 1e3
end
echo "x_high_mv = $&xhighmv"
echo "x_low_mv = $&xlowmv"
echo "x_headroom_mv = $&headroommv"
echo "mirror_margin_mv = $&marginmv"
.endc
.end
