* Wake-up waveforms for the datasheet
* The wake-up bench's stimulus for one run, with the monitor current 6 uA
* above the code-30 current: release from the settled power-down state,
* rst_int falls 24 ns and smp 28 ns after release, and a 64-bit burst at
* 1 Gb/s and zero density 0.5 starts at 32 ns. The iref pin current, the
* DAC's total output current, X, R and the cascode bias ncas are written to
* wakeup_waves.txt in the run folder.
.include ../circuits/apc_analog.sp
.include lib/laser.sp
.option klu

.param rate=1e9 zd=0.5 nbits=64 offset=6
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

.csparam release={release} rstfall={rstfall} smpfall={smpfall} start={start} end={end}
.tran 20p {tstop} 0 100p
.control
set nobreak
save mon xapc.r xapc.ncas v.xlaser.vsense#branch v.xlaser.vdummy#branch virefsense#branch
run

* Waveforms under plain names, one time column
let node_x = v(mon)
let node_r = v(xapc.r)
let ncas = v(xapc.ncas)
let iref_current = virefsense#branch
let dac_current = v.xlaser.vsense#branch + v.xlaser.vdummy#branch
set wr_singlescale
set wr_vecnames
wrdata wakeup_waves.txt iref_current dac_current node_x node_r ncas

* Points written and the sequence's times
let wave_points = length(time)
if wave_points lt 100
  echo "plot_wakeup: only $&wave_points time points"
  quit 1
end
let release_ns = release * 1e9
let rst_fall_ns = rstfall * 1e9
let smp_fall_ns = smpfall * 1e9
let start_ns = start * 1e9
let end_ns = end * 1e9
echo "wave_points = $&wave_points"
echo "release_ns = $&release_ns"
echo "rst_fall_ns = $&rst_fall_ns"
echo "smp_fall_ns = $&smp_fall_ns"
echo "start_ns = $&start_ns"
echo "end_ns = $&end_ns"
.endc
.end
