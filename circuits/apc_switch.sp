* Data switch and compensation path
.subckt apc_switch x a y d db vcb vdda vssa
* S1: data-gated transmission switch, X to A during ones
XMSN x d a vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ LVT: at 1.62 V the standard devices leave no window; minimum L for LVT
XMSP x db a x sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ twice the NMOS width so N and P channel charges match at V_R; n-well on X, since body effect shuts it at ss_cold
* Compensation switch: the mirror image of S1, Y to A during zeros
XMCN y db a vssa sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ DB-gated half of the double gate; equal to S1's NMOS so A rests at one level
XMCP y d a y sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ equal to S1's PMOS, n-well on Y
* Compensation follower holds Y at the rest level
XMCF vdda vcb y y sky130_fd_pr__nfet_01v8_lvt W=240 L=0.35 nf=8 ad=69.6 as=69.6 pd=481 ps=481 $ bias-gated half of the double gate: wide for a low Vgs, so vcb fits under 1.62 V at ss_cold; body on its source in an isolated p-well for headroom
.ends
