* StrongARM latch
.subckt apc_latch x r strobe dec vdda vssa

* input pair
XMinx drain_x x tail vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=0.375 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3 um2 for offset, wide for low common mode
XMinr drain_r r tail vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=0.375 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3 um2 for offset, wide for low common mode

* kickback compensation
* The input pair draws its channel charge from x and r as the tail falls, and r holds
* only 2 pF against 10.5 pF on x, so equal charges would shift the trip point. Each
* dummy holds a channel under its input while strobe is low and returns that charge
* as strobe rises, tracking the input pair across corners.
XMdumx strobe x strobe vssa sky130_fd_pr__nfet_01v8_lvt W=4 L=0.375 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the input channel, set on the trip point
XMdumr strobe r strobe vssa sky130_fd_pr__nfet_01v8_lvt W=4 L=0.375 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the input channel, set on the trip point

* clocked tail
XMtail tail strobe vssa vssa sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps the tail near vssa

* cross-coupled pair
XMnx out_x out_r drain_x vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration at ss_cold
XMnr out_r out_x drain_r vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration at ss_cold
XMpx out_x out_r vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration at ss_cold
XMpr out_r out_x vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration at ss_cold

* precharge
XMresx out_x strobe vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset within the low phase
XMresr out_r strobe vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset within the low phase
XMresdx drain_x strobe vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset within the low phase
XMresdr drain_r strobe vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset within the low phase

* output buffers
* The SR latch loads out_x and out_r through these inverters, because its own input
* capacitance depends on the stored state and gives the decision a hysteresis.
XMbnx set_x out_x vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on out_x
XMbpx set_x out_x vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on out_x
XMbnr set_r out_r vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on out_r
XMbpr set_r out_r vdda vdda sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on out_r

* SR latch of NOR gates, set by set_x high
XMsp1 dec_pmid set_r vdda vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair drives dec load
XMsp2 dec dec_bar dec_pmid vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair drives dec load
XMsn1 dec set_r vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches the pull-up
XMsn2 dec dec_bar vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches the pull-up
XMrp1 bar_pmid set_x vdda vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrors the dec side
XMrp2 dec_bar dec bar_pmid vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrors the dec side
XMrn1 dec_bar set_x vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirrors the dec side
XMrn2 dec_bar dec vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirrors the dec side

* wire estimate
Cdec dec vssa 10f
.ends apc_latch
