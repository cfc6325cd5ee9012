* Reference cascode mirror
* Every device is built from the DAC's unit leg (5 um fingers), because the
* kit's model depends on finger width: 15 um fingers copy 7 % high into the
* DAC's 5 um units at typical and 10 % at ss_cold. Each leg group is one
* multi-finger device, whose mismatch the kit scales with its whole area.

.subckt apc_mirror iref a ncas vssa
* Input: 30 legs, diode through the cascode
XM1U m1mid iref vssa vssa sky130_fd_pr__nfet_01v8 W=150 L=1 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ 540 uA at 0.14 V overdrive; L=1 and 150 um2 for matching
XM1C iref ncas m1mid vssa sky130_fd_pr__nfet_01v8 W=150 L=0.5 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ cascode; short, so its Vgs leaves the unit 100 mV over Vdsat
* Output at the switch node A: 30 legs, 1:1
XM2U m2mid iref vssa vssa sky130_fd_pr__nfet_01v8 W=150 L=1 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ equal to M1
XM2C a ncas m2mid vssa sky130_fd_pr__nfet_01v8 W=150 L=0.5 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 $ equal to M1's cascode
.ends
