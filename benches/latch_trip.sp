* Latch trip point, kickback and delay
.include circuits/apc_latch.sp

.param vr=0.9 dv=0 preset=-0.05

* supplies
Vdda vdda 0 {vdd}
Vssa vssa 0 0

* rest level and the programmed input step
Vrest rest_source 0 {vr}
Rrest rest_source rest 100
Vxset xset_source 0 pwl(0 {vr+preset} 30n {vr+preset} 30.2n {vr+dv})
Rxset xset_source xset 100

* x and r sample switches, open before each strobe
XMsx xset smp x vssa sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMsxp xset smp_bar x vdda sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMsr rest smp r vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsrp rest smp_bar r vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* photodiode on x, kit MIM on r
Cx x 0 10.5p
XCr r vssa sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

* digital drive for smp and strobe: 50 ps edges into kit inverters
* Plain sources, not bridges: an XSPICE bridge in the deck holds every time
* step to a truncation tolerance of 1 and triples the run time.
Vsmp_drive smp_drive 0 pwl(0 0 20n 0 20.05n {vdd} 32n {vdd} 32.05n 0 52n 0 52.05n {vdd})
Vstrobe_drive strobe_drive 0 pwl(0 {vdd} 25n {vdd} 25.05n 0 29n 0 29.05n {vdd} 57n {vdd} 57.05n 0 61n 0 61.05n {vdd})
Xsmpinv smp_drive vssa vssa vdda vdda smp sky130_fd_sc_hd__inv_2
Xsmpbar smp vssa vssa vdda vdda smp_bar sky130_fd_sc_hd__inv_2
Xstrobeinv strobe_drive vssa vssa vdda vdda strobe sky130_fd_sc_hd__inv_2

* latch on its own supply, and its load
Vlatch latch_supply 0 {vdd}
Xlatch x r strobe dec latch_supply vssa apc_latch
Xload dec vssa vssa vdda vdda dec_next sky130_fd_sc_hd__inv_1

* half supply and corner MIM value for the measures
Vhalf half 0 {vdd/2}
.param cr_value={sw_cap_mim_ca*(31.5+sw_cap_mim_dw*1e6)**2}
Vcr cr_node 0 {cr_value*1e12}

.control
save v(x) v(r) v(strobe) v(dec) v(half) v(cr_node) i(Vlatch)
let cx_pf = 10.5
set hi = 0.025
set lo = -0.025
set hi_meas = 0
set lo_meas = 0
let dv_try = 0
let din = 0
let decision = 0
let h = 0
let kick_x = 0
let kick_r = 0
let cr_pf = 2
let offset_program = 0
let trip = 0
let trip_mv = 0
let delay_ns = 0
let delay_worst = 0
let preset_try = 0

* run one strobe at the programmed step and read the decision
* (the preset strobe leaves dec opposite to the expected answer)
let step = 0
let steps = 12
while step lt steps
  if step = 0
    let dv_try = $hi
  else
    if step = 1
      let dv_try = $lo
    else
      let dv_try = ($hi + $lo) / 2
    end
  end
  if dv_try gt 0
    alterparam preset = -0.05
  else
    alterparam preset = 0.05
  end
  alterparam dv = $&dv_try
  reset
  tran 5p 62n 0 20p
  let h = v(half)[0]
  meas tran vx_before find v(x) at=56.9n
  meas tran vr_before find v(r) at=56.9n
  meas tran dec_read find v(dec) at=60.9n
  let din = vx_before - vr_before
  let decision = dec_read gt h
  echo "step $&step: dv = $&dv_try, x - r = $&din, dec = $&decision"
  if step = 0
    if decision = 0
      echo "trip above +25 mV, no figure"
      quit 1
    end
    set hi_meas = $&din
  end
  if step = 1
    if decision = 1
      echo "trip below -25 mV, no figure"
      quit 1
    end
    set lo_meas = $&din
  end
  if step gt 1
    if decision = 1
      set hi = $&dv_try
      set hi_meas = $&din
    else
      set lo = $&dv_try
      set lo_meas = $&din
    end
  end
  let cr_pf = v(cr_node)[0]
  meas tran vx_after find v(x) at=60.9n
  meas tran vr_after find v(r) at=60.9n
  let kick_x = (vx_after - vx_before) * cx_pf * 1000
  let kick_r = (vr_after - vr_before) * cr_pf * 1000
  let offset_program = din - dv_try
  destroy all
  let step = step + 1
end

* trip from the last straddling pair
let trip = ($hi_meas + $lo_meas) / 2
let trip_mv = trip * 1000
echo "trip_mv = $&trip_mv"
echo "kick_x_fc = $&kick_x"
echo "kick_r_fc = $&kick_r"

* delay at 1 mV overdrive on each side
foreach side 1 -1
  let dv_try = trip + $side * 0.001 - offset_program
  let preset_try = -0.05 * $side
  alterparam preset = $&preset_try
  alterparam dv = $&dv_try
  reset
  tran 5p 62n 0 20p
  let h = v(half)[0]
  meas tran delay trig v(strobe) val=$&h rise=2 targ v(dec) val=$&h cross=1 td=57n
  meas tran dec_read find v(dec) at=60.9n
  let delay_ns = delay * 1e9
  echo "overdrive $side mV: delay $&delay_ns ns, dec $&dec_read"
  if delay_ns gt delay_worst
    let delay_worst = delay_ns
  end
  destroy all
end
echo "delay_ns = $&delay_worst"

* leakage with strobe held low, after the tail node settles
alterparam dv = 0
alterparam preset = 0.05
reset
tran 5p 400n 0 1n
meas tran idle_avg avg i(Vlatch) from=300n to=400n
let idle_na = -idle_avg * 1e9
echo "idle_na = $&idle_na"
.endc
.end
