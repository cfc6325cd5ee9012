* Laser and monitor photodiode model
* The DAC sinks its current from the laser (iout) and from a dummy load
* (ioutb), both returned to a bench laser supply. The monitor photocurrent
* equals the laser current times gain, pushed into the integrating node.
.subckt laser_monitor iout ioutb mon gain vlaser vpd
Vsense vlaser iout 0
Vdummy vlaser ioutb 0
Bmon vpd mon I = i(Vsense) * v(gain)
* Photodiode junction: 10 pF and a reverse diode to its supply
Cpd mon vpd 10p
Dpd mon vpd photodiode
.model photodiode d is=1e-14 n=1.0 cjo=0
.ends

* Reference current source, switched off with pwr_dn
* A PMOS mirror on vsupply, which the benches hold at vdda's level on its own
* source, so the pin stops about 0.2 V below vdda as an on-chip reference
* would, and the reference's current stays out of the macro's vdda current.
* The 540 uA into its diode and the gate switch stand in for the reference
* generator: pwr_dn cuts the diode current and pulls the gate to vsupply.
.subckt reference_source iref pwr_dn vsupply vssa
Bdiode gate vssa I = 540u * max(0, min(1, 1 - v(pwr_dn, vssa) / {vdd}))
Bswitch switchgate vssa V = v(vsupply, vssa) * max(0, min(1, 1 - v(pwr_dn, vssa) / {vdd}))
XMD gate gate vsupply vsupply sky130_fd_pr__pfet_01v8 W=200 L=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ 0.2 to 0.25 V of Vdsat at 540 uA; small, so it turns on within 3 ns
XMO iref gate vsupply vsupply sky130_fd_pr__pfet_01v8 W=200 L=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ equal to the diode; its short channel gives 508 to 558 uA at the pin from ss_cold to ff_hot
XMS gate switchgate vsupply vsupply sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parks the gate at the supply
* Pin load of the reference
Rsource iref vssa 10meg
Csource iref vssa 1p
.ends

* Digital driver
* The kit's buf_2, the cell that drives the counter's outputs in the flow's
* netlist, so every digital pin of the macro sees the edge and source
* impedance that it gets on the chip.
.subckt digital_driver in out vdd vss
Xbuffer in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
.ends
