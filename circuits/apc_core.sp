* Comparator core
* The block drawn by layout/apc_core.tcl: S1 and the compensation path, the
* integrating node's switches, clamps and keeper, and the reference mirror.
* Fingers are as drawn: the switches' 8 to 10 um wide, the mirror's 5 um,
* the follower's 10 um, the follower load's 1 um and the upper clamp's 30 um.
.subckt apc_core x r iref d db rst_int smp ncas vcb vcl vcu vkeep vload vdda vssa

*** Data switch and compensation path
* PMOS gate drivers
* D and DB overlap high, so these local complements overlap low, and both
* halves of the incoming switch conduct before the outgoing switch opens.
XMGSN s1_gate_p d vssa vssa sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.15 pF of PMOS gate in about 40 ps
XMGSP s1_gate_p d vdda vdda sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMGCN comp_gate_p db vssa vssa sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as S1's
XMGCP comp_gate_p db vdda vdda sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* S1: data-gated transmission switch, X to A during ones
XMSN x d a vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ LVT: at 1.62 V the standard devices leave no window; minimum L for LVT
XMSP x s1_gate_p a x sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ twice the NMOS width so N and P channel charges match at V_R; n-well on X, since body effect shuts it at ss_cold

* Compensation switch: the mirror image of S1, Y to A during zeros
XMCN y db a vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ DB-gated half of the double gate; equal to S1's NMOS so A rests at one level
XMCP y comp_gate_p a y sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ equal to S1's PMOS, n-well on Y

* Compensation follower holds Y at the rest level
XMCF vdda vcb y y sky130_fd_pr__nfet_01v8_lvt W=240 L=0.35 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ bias-gated half of the double gate: wide for a low Vgs, so vcb fits under 1.62 V at ss_cold; body on its source in an isolated p-well for headroom

* Follower load
* While the compensation switch is open, this sink draws the mirror's current
* from Y, so the follower carries the same current in ones and zeros. Its
* switch sits at the source, so the sink's drain stays on Y and never charges
* a collapsed node from it. The switch shares the compensation PMOS's gate:
* the sink takes Y's current as that PMOS lets go, and drops it once the
* compensation NMOS has closed again. In zeros and gaps the sink draws
* nothing. Its gate line is its own, a diode in the bias block, so the sink's
* switching never reaches iref, ncas or the DAC. At each one the sink's source
* falls from 0.5 to 0.8 V onto vssa and pulls the line 50 to 80 mV down
* through its gate, so the sink carries 0.82 to 0.85 of the mirror's current
* at mid-bit of an isolated one; a dummy that gave the charge back cost more
* supply current than active_current leaves.
XMLU y vload load vssa sky130_fd_pr__nfet_01v8 W=15 L=0.35 nf=15 ad=2.175 as=2.32 pd=19.35 ps=20.64 $ 15 copies of the bias block's 1 um diode finger: narrow, so it takes little channel charge from its line; L=0.35, the shortest that keeps the drawn gate contacts on one side
XMLY load comp_gate_p vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ source switch: about 0.1 V at ss_cold, copied under the bias block's diode; small, so the compensation PMOS's gate stays fast
XCL vload vssa sky130_fd_pr__cap_mim_m3_1 W=8 L=8 $ 0.13 pF: holds the line between the sink's edges; 0.24 pF settled 26 ns after release at fs

* Hold capacitor on Y
* Y is tied to X through both switches while they overlap, so any step of Y
* there moves charge out of X. The capacitor takes up the edge charge of the
* compensation switch and the load.
XCY y vssa sky130_fd_pr__cap_mim_m3_1 W=80 L=50 $ 8 pF: half the error per edge of 4 pF at ff_hot

*** Integrating node
* Control complements
XMI1P rstb rst_int vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the reset PMOS gate
XMI1N rstb rst_int vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2P smpb smp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sample PMOS gate
XMI2N smpb smp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Burst reset, X to the held level Y
XMRN x rst_int y vssa sky130_fd_pr__nfet_01v8_lvt W=30 L=0.35 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 10.5 pF within 2 mV in 20 ns at ss_cold
XMRP x rstb y vdda sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ as the NMOS, twice as wide

* Reference sample, X onto R
XMTN x smp r vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ R within 1 % of X in 28 ns at ss_cold; W=2 left R 20 mV behind
XMTP x smpb r vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ twice the NMOS, so their charges cancel near V_R
XCR r vssa sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF, so latch kickback moves R little

* Keeper, parks Y while the biases are off
XMKN y vdda vkeep vssa sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 100 kohm, so it barely loads Y in operation

* Lower clamp: LVT diode-like follower from the replica bias
XMCL vdda vcl x vssa sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ carries 540 uA at the replica's level

* Upper clamp: PMOS from X to ground, referred to vdda
XMCU vssa vcu x x sky130_fd_pr__pfet_01v8 W=120 L=0.35 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74 $ 18 times the bias block's replica diode, so it sinks the 594 uA excess of code 63 only with X near vdda and stays below threshold in the working range; 30 um fingers, since narrower ones leak more at sf; n-well on X

*** Reference cascode mirror
* Every device is built from the DAC's unit leg (5 um fingers), because the
* kit's model depends on finger width: 15 um fingers copy 7 % high into the
* DAC's 5 um units at typical and 10 % at ss_cold. The drawn array
* interdigitates the input and output legs finger by finger.
* Input: 30 legs, diode through the cascode
XM1U m1mid iref vssa vssa sky130_fd_pr__nfet_01v8 W=150 L=1 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ 540 uA at 0.14 V overdrive; L=1 and 150 um2 for matching
XM1C iref ncas m1mid vssa sky130_fd_pr__nfet_01v8 W=150 L=0.5 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ cascode; short, so its Vgs leaves the unit 100 mV over Vdsat
* Output at the switch node A: 30 legs, 1:1
XM2U m2mid iref vssa vssa sky130_fd_pr__nfet_01v8 W=150 L=1 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ equal to M1
XM2C a ncas m2mid vssa sky130_fd_pr__nfet_01v8 W=150 L=0.5 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ equal to M1's cascode

.ends
