APC counter in co-simulation: code after four bursts
.include lib/ctrl.sp

* Digital drive
* A source is read at half supply and sent again through a bridge with
* 50 ps edges and a kit inverter, so every pin sees a real edge and driver.
* The bridge drives low for a logic 1, because the inverter restores it.
.subckt drive source pin supply
Asense [%v(source)] [level] drive_sense
.model drive_sense adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
Aedge [level] [level_b] drive_edge
.model drive_edge dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2}
+ t_rise=50p t_fall=50p
Xbuffer level_b 0 0 supply supply pin sky130_fd_sc_hd__inv_2
.ends drive

* Supply
Vddd vddd 0 {vdd}

* Clock, reset and strap
* init is 26. The clock rises at 2 ns and every 4 ns after. Reset rises at
* 9 ns, so the first release can be the seventh edge after it, at 34 ns.
Vclk      clk_src   0 PULSE(0 {vdd} 2n 10p 10p 2n 4n)
Vrst      rst_src   0 PWL(0 0 9n 0 9.01n {vdd})
Vpwr      pwr_src   0 0
Vinit5    init5_src 0 0
Vinit4    init4_src 0 {vdd}
Vinit3    init3_src 0 {vdd}
Vinit2    init2_src 0 0
Vinit1    init1_src 0 {vdd}
Vinit0    init0_src 0 0

* Bursts
* Each burst_en pulse is 40 ns (8 ns preamble, 32 bits at 1 Gb/s) and the
* gap is the 24 ns minimum, so bursts repeat every 64 ns. dec rises after
* the second count, so the code goes up twice and down twice.
Vburst burst_src 0 PULSE(0 {vdd} 32n 10p 10p 40n 64n)
Vdec   dec_src   0 PWL(0 0 148n 0 148.01n {vdd})

Xclk   clk_src   clk      vddd drive
Xrst   rst_src   rst_n    vddd drive
Xburst burst_src burst_en vddd drive
Xpwr   pwr_src   pwr_dn   vddd drive
Xdec   dec_src   dec      vddd drive
Xi5    init5_src init5    vddd drive
Xi4    init4_src init4    vddd drive
Xi3    init3_src init3    vddd drive
Xi2    init2_src init2    vddd drive
Xi1    init1_src init1    vddd drive
Xi0    init0_src init0    vddd drive

* Counter
Xctrl clk rst_n burst_en pwr_dn dec init5 init4 init3 init2 init1 init0
+ strobe rst_int smp code5 code4 code3 code2 code1 code0 vddd 0 apc_ctrl_cosim

.control
save v(vddd) v(strobe) v(rst_int) v(smp) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0)
tran 50p 290n

* Read the code after reset and after each count
* A bit that a measure misses stays at half supply and counts as undecided.
meas tran supply find v(vddd) at=1n
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let undecided = 0
let burst = 0
foreach when 30n 81n 145n 209n 273n
  let code = 0
  let weight = 32
  foreach bit code5 code4 code3 code2 code1 code0
    let level = half
    meas tran level find v($bit) at=$when
    if level gt low
      if level lt high
        let undecided = undecided + 1
      end
    end
    if level gt half
      let code = code + weight
    end
    let weight = weight / 2
  end
  if burst = 0
    echo "code_reset = $&code"
  else
    echo "code_burst$&burst = $&code"
  end
  let burst = burst + 1
end
echo "undecided_bits = $&undecided"

* Time the first release and strobe
meas tran release_at when v(rst_int)=$&half fall=1
meas tran sample_at when v(smp)=$&half fall=1
meas tran strobe_on when v(strobe)=$&half rise=1
meas tran strobe_off when v(strobe)=$&half fall=1
meas tran park_at when v(rst_int)=$&half rise=1 td=$&strobe_on
let sample_lag_ns = (sample_at - release_at) * 1e9
let strobe_width_ns = (strobe_off - strobe_on) * 1e9
let park_lag_ns = (park_at - strobe_on) * 1e9
echo "sample_lag_ns = $&sample_lag_ns"
echo "strobe_width_ns = $&strobe_width_ns"
echo "park_lag_ns = $&park_lag_ns"
.endc

.end
