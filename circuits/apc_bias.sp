* Bias and power-down
.subckt apc_bias iref ncas vcb vcl vcu vkeep pwr_dn vdda vssa
* Power-down complement
XMIP pdb pwr_dn vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMIN pdb pwr_dn vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
* Reference input parked in power-down
XMPDI iref pwr_dn vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ sinks the pin and M1's gate to vssa
* Unit copy of the reference into the PMOS master
XMU1 p0 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 1/30 of M1: 18 uA
XMPM p0 p0 vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ PMOS master diode, 18 uA
XMPDP p0 pdb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ lifts the PMOS gates in power-down
* Cascode gate
XMPC ncas p0 vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 18 uA
XMNC ncas ncas vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=1.5 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ 1/8 of M1's density: Vgs one Vdsat plus 100 mV above M1's
XMPDC ncas pwr_dn vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* Follower gate: replica of the compensation follower on the rest level
XMPF vcb p0 vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 18 uA into the replica diode
XMFR vcb vcb vrep vrep sky130_fd_pr__nfet_01v8_lvt W=7.27 L=0.35 ad=2.11 as=2.11 pd=15.1 ps=15.1 $ MOS diode at the follower's density during zeros (594 uA in 240 um)
XCCB vcb vssa sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF holds the follower gate against its Cgs
XMPDF vcb pwr_dn vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* Rest level: balance divider of the switch's two halves
XMBS vtop pwr_dn vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ cuts the divider in power-down
XMBN vtop vtop vrep vssa sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ NMOS side of the balance, body on vssa as in S1
XMBP vssa vssa vrep vrep sky130_fd_pr__pfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.6 ps=6.6 $ PMOS side, n-well on its source as in S1
XMU2 vrep iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ takes back the replica diode's 18 uA
* Keeper divider, always on, parks X and R in power-down
XMKN vdda vdda vkeep vssa sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ long: under 0.3 uA at ff_hot
XMKP vssa vssa vkeep vdda sky130_fd_pr__pfet_01v8_lvt W=0.84 L=20 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ same ratio as the active divider
* Lower clamp gate: replica clamp on a low level
XMPL vcl p0 vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 18 uA
XMLD vcl vcl vlow vssa sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.35 ad=0.39 as=0.39 pd=3.3 ps=3.3 $ replica of the clamp at 1/30
XMLO vlow vlow vssa vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ sets the clamp level one Vdsat and the switch drop above the mirror compliance
XMPDL vcl pwr_dn vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* Upper clamp gate: PMOS replica diode one Vsg below vdda
XMUC3 vcu iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 18 uA unit copy
XMUCD vcu vcu vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 1/60 of the clamp: the clamp reaches 1.08 mA only with X at vdda
XMPDU vcu pdb vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ turns the clamp off in power-down
.ends
