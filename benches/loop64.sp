* Whole loop at typical, 64-bit bursts
* The counter starts at code 26, four codes below balance, and runs eight
* bursts. The code pins are read before each release.
.include ../circuits/apc_analog.sp
.include lib/laser.sp
.include lib/ctrl.sp
.include lib/burst.sp
.param nbits=64

* Reference, laser and photodiode
Xref iref pwr_dn vsupply vssa reference_source
Vgain gain 0 1
Xlaser iout ioutb mon gain vlaser vpd laser_monitor

* Counter, from code 26
Vpwrdn pwr_dn 0 0
Vone one 0 {vdd}
Vzero zero 0 0
Xctrl clk rst_n burst_en pwr_dn dec zero one one zero one zero
+ strobe rst_int smp code5 code4 code3 code2 code1 code0 vddd vssa apc_ctrl_cosim

* Macro
Xapc vdda vssa iref mon datain iout ioutb code5 code4 code3 code2 code1 code0 strobe rst_int smp pwr_dn dec apc_analog

.csparam tstop={tstop} first={release0+tburst-3n} tburst={tburst} nburst={nburst}
.tran 50p {tstop}
.control
set nobreak
save code5 code4 code3 code2 code1 code0 mon xapc.r strobe
run
let k = 1
let when = first
while k <= nburst
  meas tran b5 find v(code5) at=$&when
  meas tran b4 find v(code4) at=$&when
  meas tran b3 find v(code3) at=$&when
  meas tran b2 find v(code2) at=$&when
  meas tran b1 find v(code1) at=$&when
  meas tran b0 find v(code0) at=$&when
  echo "loop_bit5_burst$&k = $&b5"
  echo "loop_bit4_burst$&k = $&b4"
  echo "loop_bit3_burst$&k = $&b3"
  echo "loop_bit2_burst$&k = $&b2"
  echo "loop_bit1_burst$&k = $&b1"
  echo "loop_bit0_burst$&k = $&b0"
  let k = k + 1
  let when = when + tburst
end
.endc
.end
