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
* Only its own 10 Mohm and 1 pF load the pin, as a bandgap-derived source would.
.subckt reference_source iref pwr_dn vsupply vssa
Bref vsupply iref I = 540u * max(0, min(1, 1 - v(pwr_dn, vssa) / {vdd}))
Rsource iref vssa 10meg
Csource iref vssa 1p
.ends

* Digital driver: two kit inverters give real edges and a real source impedance
.subckt digital_driver in out vdd vss
Xfirst in vss vss vdd vdd mid sky130_fd_sc_hd__inv_2
Xsecond mid vss vss vdd vdd out sky130_fd_sc_hd__inv_4
.ends
