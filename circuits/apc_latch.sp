* StrongARM latch
.subckt apc_latch x r strobe dec vdda vssa

* strobe buffer
* The trip point moves with the strobe's edge, because r's share of the input
* pair's kickback lands during the decision: 18 mV at tt with the flow's buf_2
* on the pin. Two local stages set the edge, whatever drives the pin.
XMsb1n strobe_bar strobe vssa vssa sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 $ as the kit's inv_2, a light load on the pin
XMsb1p strobe_bar strobe vdda vdda sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ as the kit's inv_2
XMsb2n strobe_local strobe_bar vssa vssa sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 $ as the kit's inv_4: the edge the kickback dummies are set on
XMsb2p strobe_local strobe_bar vdda vdda sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ as the kit's inv_4

* input pair
XMinx drain_x x tail vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=0.375 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3 um2 for offset, wide for low common mode
XMinr drain_r r tail vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=0.375 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3 um2 for offset, wide for low common mode

* kickback compensation
* The input pair draws its channel charge from x and r as the tail falls, and r holds
* only 2 pF against 10.5 pF on x, so equal charges would shift the trip point. Each
* dummy holds a channel under its input while strobe is low and returns that charge
* as strobe rises, tracking the input pair across corners.
XMdumx strobe_local x strobe_local vssa sky130_fd_pr__nfet_01v8_lvt W=4 L=0.375 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the input channel, set on the trip point
XMdumr strobe_local r strobe_local vssa sky130_fd_pr__nfet_01v8_lvt W=4 L=0.375 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the input channel, set on the trip point

* clocked tail
XMtail tail strobe_local vssa vssa sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps the tail near vssa

* cross-coupled pair
XMnx out_x out_r drain_x vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration at ss_cold
XMnr out_r out_x drain_r vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration at ss_cold
XMpx out_x out_r vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration at ss_cold
XMpr out_r out_x vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration at ss_cold

* precharge
XMresx out_x strobe_local vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset within the low phase
XMresr out_r strobe_local vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset within the low phase
XMresdx drain_x strobe_local vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset within the low phase
XMresdr drain_r strobe_local vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset within the low phase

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
