* Bias and power-down
.subckt apc_bias iref ncas vcb vcl vcu vkeep vload pwr_dn vdda vssa
* Power-down complement
XMIP pdb pwr_dn vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN pdb pwr_dn vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reference input parked in power-down
XMPDI iref pwr_dn vssa vssa sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks the pin and M1's gate to vssa

* PMOS master from three unit copies of M1
XMU1 p0 iref vssa vssa sky130_fd_pr__nfet_01v8 W=15 L=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 3/30 of M1: 54 uA; 108 uA settled the biases only 1 ns sooner
XMPM p0 p0 vdda vdda sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ LVT at 2.25 uA/um: the sources keep 0.15 V of headroom under vcb at ss_cold
XMPDP p0 pdb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the PMOS gates in power-down

* Cascode gate
* ncas is parked on the keeper level in power-down, with its diode opened at
* the foot, so the input cascode conducts from the first instant and M1's
* diode loop never waits for this branch. Parked at vdda, the cascodes pull
* their sources up to about 1.2 V, and their fall when iref rises kicks ncas
* down by 0.5 V; from the keeper level the kick is smaller and ncas settles
* 0.9 ns sooner. A switch in XMPC's source stops its leakage at 85 C from
* lifting the keeper through the parked ncas.
XMPC ncas p0 csrc vdda sky130_fd_pr__pfet_01v8_lvt W=96 L=0.75 nf=12 ad=14.85 as=14.85 pd=106 ps=106 $ 94 uA at tt: ncas recovers from the cascodes' kick when iref rises within 24 ns of release at every corner (78 uA took 24.4 ns on the drawn core); L=0.75, so M1's margin stays within 106 to 190 mV over the corners and p0 stays light
XMPCS csrc pwr_dn vdda vdda sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4 ad=4.64 as=5.8 pd=33.16 ps=41.16 $ cuts XMPC's leakage into the parked ncas; about 6 mV
XMNC ncas ncas nfoot vssa sky130_fd_pr__nfet_01v8 W=4.75 L=1.4 nf=5 ad=0.6888 as=0.8265 pd=6.2 ps=7.44 $ at XMPC's current, low density: Vgs one Vdsat plus 105 mV above M1's at ss_cold
XMNS nfoot pdb vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ opens the diode in power-down, so the parked ncas draws no current; 10 mV
XMPDC ncas pwr_dn vkeep vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks ncas on the keeper level


* Follower gate: replica of the compensation follower on the rest level
* The hold capacitor returns to a node that an inverter lifts from vssa to
* vdda at release, which carries vcb to 0.57 vdda at once; the replica's
* 72 uA brings it the rest of the way within 22 ns of release.
XMPF vcb p0 vdda vdda sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 72 uA into the replica diode
XMFR vcb vcb vrep vrep sky130_fd_pr__nfet_01v8_lvt W=32 L=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ MOS diode at the follower's density (540 uA in 240 um)
XMPDF vcb pwr_dn vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCCB vcb lift sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF holds the follower gate against its Cgs
XMLP lift pwr_dn vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lifts the capacitor within 1 ns and holds it on vdda
XMLN lift pwr_dn vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the capacitor on vssa in power-down

* Take-back of the replica's current
* A quarter-size copy of the replica branch, on a diode near V_R, gives XMPF's
* own current at nearly the same headroom (both leave saturation at
* ss_cold), so the divider below gets back exactly what the replica puts in.
XMPT vtwin p0 vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one finger of XMPF: a quarter, 18 uA, at its finger width
XMFT vtwin vtwin vsink vsink sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one finger of XMFR, a quarter
XMDT vsink vsink vssa vssa sky130_fd_pr__nfet_01v8 W=1.667 L=1 ad=0.4834 as=0.4834 pd=3.914 ps=3.914 $ a third of a unit at three times its density: about 0.88 V, near V_R where it matters, at ss_cold
XMU2 vrep vsink vssa vssa sky130_fd_pr__nfet_01v8 W=6.667 L=1 nf=4 ad=0.9667 as=1.45 pd=7.827 ps=11.74 $ four times XMDT, at its finger width: takes back 72 uA

* Rest level: balance divider of the switch's two halves
XMBS vtop pwr_dn vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ cuts the divider in power-down; wide, so it drops under 5 mV
XMBN vtop vtop vrep vssa sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS side of the balance, body on vssa as in S1
XMBP vssa vssa vrep vrep sky130_fd_pr__pfet_01v8_lvt W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ PMOS side, n-well on its source as in S1

* Keeper divider, always on, parks X and R in power-down
* A copy of the active divider in kind (LVT devices, gates on vdda and vssa,
* NMOS body on vssa, PMOS n-well on its source) as series stacks of L=2.5
* devices, so the L=1 thresholds stay at 1/150 of the current. Nine NMOS over
* seven PMOS sit closer to V_R than eight over eight, because the active level
* sits 10 to 40 mV under the bare divider.
XMKN0 vdda vdda keepn1 vssa sky130_fd_pr__nfet_01v8_lvt W=0.56 L=2.5 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ NMOS side at the active 4:3 width
XMKN1 keepn1 vdda keepn2 vssa sky130_fd_pr__nfet_01v8_lvt W=0.56 L=2.5 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMKN2 keepn2 vdda keepn3 vssa sky130_fd_pr__nfet_01v8_lvt W=0.56 L=2.5 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMKN3 keepn3 vdda keepn4 vssa sky130_fd_pr__nfet_01v8_lvt W=0.56 L=2.5 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMKN4 keepn4 vdda keepn5 vssa sky130_fd_pr__nfet_01v8_lvt W=0.56 L=2.5 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMKN5 keepn5 vdda keepn6 vssa sky130_fd_pr__nfet_01v8_lvt W=0.56 L=2.5 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMKN6 keepn6 vdda keepn7 vssa sky130_fd_pr__nfet_01v8_lvt W=0.56 L=2.5 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMKN7 keepn7 vdda keepn8 vssa sky130_fd_pr__nfet_01v8_lvt W=0.56 L=2.5 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMKN8 keepn8 vdda vkeep vssa sky130_fd_pr__nfet_01v8_lvt W=0.56 L=2.5 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XMKP0 keepp1 vssa vkeep vkeep sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS side, one n-well on vkeep
XMKP1 keepp2 vssa keepp1 vkeep sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP2 keepp3 vssa keepp2 vkeep sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP3 keepp4 vssa keepp3 vkeep sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP4 keepp5 vssa keepp4 vkeep sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP5 keepp6 vssa keepp5 vkeep sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP6 vssa vssa keepp6 vkeep sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Follower load gate: a diode of its own
* The core's follower load copies this diode 15 times, each over the same
* switch drop. Its line carries nothing else, so the load's switching kicks
* no other bias. The diode is fed from the upper clamp's replica: copies of
* p0 carried 13 % (tt) to 27 % (ff_hot) more, since p0's master sits at far
* less source-drain voltage. In power-down the diode's foot opens and the line
* is parked on the keeper level, 0.13 to 0.25 V under its own.
XMPV vload vcu vdda vdda sky130_fd_pr__pfet_01v8 W=6.8 L=0.35 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ copy of the upper clamp's replica diode, 36 uA
XMVD vload vload vfoot vssa sky130_fd_pr__nfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger of the load
XMVS vfoot pdb vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1/15 of the load's switch, so the diode sees the load's source drop; opens in power-down
XMPDV vload pwr_dn vkeep vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the line on the keeper level

* Lower clamp gate: replica clamp on a low level
XMPL vcl p0 vdda vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 36 uA
XMLD vcl vcl vlow vssa sky130_fd_pr__nfet_01v8_lvt W=2.667 L=0.35 ad=0.7734 as=0.7734 pd=5.914 ps=5.914 $ replica of the clamp at 1/15
XMLO vlow vlow vssa vssa sky130_fd_pr__nfet_01v8_lvt W=30 L=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ sets the clamp level one Vdsat and the switch drop above the mirror compliance
XMPDL vcl pwr_dn vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Upper clamp gate: PMOS replica diode one Vsg below vdda
XMUC3 vcu iref vssa vssa sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 36 uA from two unit copies
XMUCD vcu vcu vdda vdda sky130_fd_pr__pfet_01v8 W=6.8 L=0.35 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ 1/18 of the 120 um clamp: 640 uA with X at vdda, just over the 594 uA excess at code 63, so the clamp stays under 0.12 uA at V_R + 250 mV
XMPDU vcu pdb vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the clamp off in power-down
.ends
