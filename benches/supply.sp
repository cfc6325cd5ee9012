* Active supply current
* Two 64-bit bursts at 1 Gb/s, zero density 0.5 unless the run sets zd, at
* code 30, with the counter's sequence on the control pins. The vdda current
* is averaged over the data of the second burst, over a whole burst period,
* and over the parked time between the bursts (reset closed, data low). The
* DAC output flows from the laser supply, and the drivers sit on vddd, so
* neither is counted. The counter's own current comes from the flow's power
* report.
.include ../circuits/apc_analog.sp
.include lib/laser.sp
.option klu

.param rate=1e9 zd=0.5 nbits=64
.param tbit={1/rate} edge=50p
.param period={zd==0.5 ? 2*tbit : 4*tbit}
.param high={zd==0 ? 4*tbit-2*edge : (1-zd)*period}
.param low={zd==0 ? vdd : 0}

* Timeline as the counter's: release, sample 4 ns later, data 8 ns later,
* strobe 4 ns after the last bit, reset 8 ns after it, next release 32 ns on
.param tburst={40n+nbits*tbit}
.param release1=10n start1={release1+8n} end1={start1+nbits*tbit}
.param release2={release1+tburst} start2={release2+8n} end2={start2+nbits*tbit}
.param tstop={release2+tburst}

* Supplies
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vdd}
Vvssa vssa 0 0
Vlaser vlaser 0 1.2
Vpd vpd 0 {vdd}
Vrefsupply refsupply 0 {vdd}

* Reference on its own supply, outside the measured vdda current
Xref iref pwr_dn refsupply vssa reference_source
Vgain gain 0 1
Xlaser iout ioutb mon gain vlaser vpd laser_monitor
Vpwrdn pwr_dn 0 0

* Data in both burst windows
Vpattern pattern 0 pwl(0 {low} {start1} {low} {start1+edge} {vdd} {start1+high} {vdd} {start1+high+edge} {low} {start1+period} {low}) r={start1}
Vwindow window 0 pwl(0 0 {start1-2*edge} 0 {start1-edge} 1 {end1+edge} 1 {end1+2*edge} 0
+ {start2-2*edge} 0 {start2-edge} 1 {end2+edge} 1 {end2+2*edge} 0)
Bdata dataideal 0 v={v(pattern)*v(window)}
Xdatadrive dataideal datain vddd vssa digital_driver

* Control pins
Vrst rstideal 0 pwl(0 {vdd} {release1} {vdd} {release1+edge} 0 {end1+8n} 0 {end1+8n+edge} {vdd}
+ {release2} {vdd} {release2+edge} 0 {end2+8n} 0 {end2+8n+edge} {vdd})
Vsmp smpideal 0 pwl(0 {vdd} {release1+4n} {vdd} {release1+4n+edge} 0 {end1+8n} 0 {end1+8n+edge} {vdd}
+ {release2+4n} {vdd} {release2+4n+edge} 0 {end2+8n} 0 {end2+8n+edge} {vdd})
Vstrobe strobeideal 0 pwl(0 0 {end1+4n} 0 {end1+4n+edge} {vdd} {end1+8n} {vdd} {end1+8n+edge} 0
+ {end2+4n} 0 {end2+4n+edge} {vdd} {end2+8n} {vdd} {end2+8n+edge} 0)
Xrstdrive rstideal rst_int vddd vssa digital_driver
Xsmpdrive smpideal smp vddd vssa digital_driver
Xstrobedrive strobeideal strobe vddd vssa digital_driver

* Code 30, held through about the output resistance of the counter's buf_2
Rcodehigh vddd codehigh 1.5k
Rcodelow vssa codelow 1.5k

* Macro, with the counter's input as the load on dec
Xapc vdda vssa iref mon datain iout ioutb codelow codehigh codehigh codehigh codehigh codelow strobe rst_int smp pwr_dn dec apc_analog
Xload dec vssa vssa vddd vddd decb sky130_fd_sc_hd__inv_1

.csparam from={start2} to={end2} cyclefrom={release2-0.1n} cycleto={release2+tburst-0.1n}
.csparam parkedfrom={end1+10n} parkedto={release2-0.1n}
.tran 50p {tstop} 0 200p
.control
set nobreak
save vvdda#branch
run
meas tran iburst avg i(vvdda) from=$&from to=$&to
meas tran icycle avg i(vvdda) from=$&cyclefrom to=$&cycleto
meas tran iparked avg i(vvdda) from=$&parkedfrom to=$&parkedto
let idd = -iburst * 1e6
let iddcycle = -icycle * 1e6
let iddparked = -iparked * 1e6
echo "idd_ua = $&idd"
echo "idd_cycle_ua = $&iddcycle"
echo "idd_parked_ua = $&iddparked"
.endc
.end
