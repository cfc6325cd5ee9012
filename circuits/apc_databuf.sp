* Data driver
.subckt apc_databuf data d db vdda vssa
* Input buffer
XMinn in_bar data vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on data
XMinp in_bar data vdda vdda sky130_fd_pr__pfet_01v8_hvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ hvt for leakage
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
* Output drivers: fast rise, slow fall, so d and db cross high
XMdn d path_a2 vssa vssa sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMdp d path_a2 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMdbn db path_b2 vssa vssa sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMdbp db path_b2 vdda vdda sky130_fd_pr__pfet_01v8_hvt W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends apc_databuf
