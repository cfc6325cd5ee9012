* Data switch and compensation path
.subckt apc_switch x a y d db vcb iref vdda vssa
* PMOS gate drivers
* D and DB overlap high, so these local complements overlap low, and both
* halves of the incoming switch conduct before the outgoing switch opens.
XMGSN s1_gate_p d vssa vssa sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.15 pF of PMOS gate in about 40 ps
XMGSP s1_gate_p d vdda vdda sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMGCN comp_gate_p db vssa vssa sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as S1's
XMGCP comp_gate_p db vdda vdda sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* S1: data-gated transmission switch, X to A during ones
XMSN x d a vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ LVT: at 1.62 V the standard devices leave no window; minimum L for LVT
XMSP x s1_gate_p a x sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ twice the NMOS width so N and P channel charges match at V_R; n-well on X, since body effect shuts it at ss_cold

* Compensation switch: the mirror image of S1, Y to A during zeros
XMCN y db a vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ DB-gated half of the double gate; equal to S1's NMOS so A rests at one level
XMCP y comp_gate_p a y sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ equal to S1's PMOS, n-well on Y

* Compensation follower holds Y at the rest level
XMCF vdda vcb y y sky130_fd_pr__nfet_01v8_lvt W=240 L=0.35 nf=8 ad=69.6 as=69.6 pd=481 ps=481 $ bias-gated half of the double gate: wide for a low Vgs, so vcb fits under 1.62 V at ss_cold; body on its source in an isolated p-well for headroom

* Follower load
* While the compensation switch is open, this sink draws the mirror's current
* from Y, so the follower carries 540 uA in ones and zeros alike. While the
* switch conducts, the sink is fed from vdda, so its node is never left floating.
XMLU load iref vssa vssa sky130_fd_pr__nfet_01v8 W=150 L=1 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ M2's 30 legs, so it copies A's 540 uA
XMLY y comp_gate_p load vssa sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ on the compensation PMOS's gate, so its edge charge into Y opposes that switch's
XMLS vdda db load vssa sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ narrow, so its source sits near Y at typical

* Hold capacitor on Y
* Y is tied to X through both switches while they overlap, so any step of Y
* there moves charge out of X. The capacitor takes up the edge charge of the
* compensation switch and the load.
XCY y vssa sky130_fd_pr__cap_mim_m3_1 W=100 L=40 $ 8 pF: half the error per edge of 4 pF at ff_hot
.ends
