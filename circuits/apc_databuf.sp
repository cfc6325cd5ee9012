* Data driver
.subckt apc_databuf data pwr_dn d db vdda vssa
* Power-down complement
XMpn pdb pwr_dn vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpp pdb pwr_dn vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt for leakage
* Input gate, data held low in power-down
XMinn in_bar data in_mid vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on data
XMinm in_mid pdb vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinp in_bar data vdda vdda sky130_fd_pr__pfet_01v8_hvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ hvt for leakage
XMinq in_bar pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds in_bar high in power-down
* Inverting path
XMan1 path_a1 in_bar vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMap1 path_a1 in_bar vdda vdda sky130_fd_pr__pfet_01v8_hvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMan2 path_a2 path_a1 vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMap2 path_a2 path_a1 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Non-inverting path through an always-on transmission gate
XMtgn in_bar vdda path_b1 vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtgp in_bar vssa path_b1 vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn2 path_b2 path_b1 vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp2 path_b2 path_b1 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Interlock
XMkan path_a2 path_b2 vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMkap path_a2 path_b2 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkbn path_b2 path_a2 vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMkbp path_b2 path_a2 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Make-before-break latch
* Each output falls only once the other has risen: the NAND of d takes db
* from the output line itself, so the outgoing switch opens only after the
* incoming switch's gate has arrived, at every corner. D and DB overlap high,
* by 45 ps at typical (both above 90 %), 25 to 75 ps at the corners.
XMgdn1 gate_d path_a2 gate_d_mid vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgdn2 gate_d_mid db vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgdp1 gate_d path_a2 vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgdp2 gate_d db vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgbn1 gate_db path_b2 gate_db_mid vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgbn2 gate_db_mid d vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgbp1 gate_db path_b2 vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgbp2 gate_db d vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Predrivers
XMhdn pre_d gate_d vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhdp pre_d gate_d vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhbn pre_db gate_db vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhbp pre_db gate_db vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Output drivers
XMdn d pre_d vssa vssa sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 0.2 pF of gates and wire in 90 ps
XMdp d pre_d vdda vdda sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMdbn db pre_db vssa vssa sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdbp db pre_db vdda vdda sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends apc_databuf
