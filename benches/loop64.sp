* Whole loop at typical, 64-bit bursts
* The counter starts at code 26, four codes below balance, and runs eight
* bursts. The code pins are read before each release and printed as the run
* goes on: the bit levels, which the post script checks, and the code.
.include ../circuits/apc_analog.sp
.include lib/laser.sp
.include lib/ctrl.sp
.include lib/burst.sp
.option klu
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

.csparam tstop={tstop} first={release0+tburst-3n} tburst={tburst} nburst={nburst} vdd={vdd}
.tran 50p {tstop} 0 200p
.control
set nobreak
save code5 code4 code3 code2 code1 code0
let supply = vdd
let k = 1
let when = first
while k le nburst

  * Run to the end of burst k, so that its code is printed as the run goes on
  stop when time > $&when
  if k = 1
    run
  else
    resume
  end
  delete all

  * Read the code pins before the next release
  meas tran b5 find v(code5) at=$&when
  meas tran b4 find v(code4) at=$&when
  meas tran b3 find v(code3) at=$&when
  meas tran b2 find v(code2) at=$&when
  meas tran b1 find v(code1) at=$&when
  meas tran b0 find v(code0) at=$&when
  let code = 32 * (b5 gt supply / 2) + 16 * (b4 gt supply / 2) + 8 * (b3 gt supply / 2) + 4 * (b2 gt supply / 2) + 2 * (b1 gt supply / 2) + (b0 gt supply / 2)
  echo "loop_bits_burst$&k: $&b5 $&b4 $&b3 $&b2 $&b1 $&b0"
  echo "loop_code_burst$&k = $&code"
  let k = k + 1
  let when = when + tburst
end
resume
.endc
.end
