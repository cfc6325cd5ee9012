* Integrating node
.subckt apc_node x y r rst_int smp vcl vcu vkeep vdda vssa
* Control complements
XMI1P rstb rst_int vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ drives the reset PMOS gate
XMI1N rstb rst_int vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMI2P smpb smp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ drives the sample PMOS gate
XMI2N smpb smp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* Burst reset, X to the held level Y
XMRN x rst_int y vssa sky130_fd_pr__nfet_01v8_lvt W=30 L=0.35 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ 10.5 pF within 2 mV in 20 ns at ss_cold
XMRP x rstb y vdda sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ as the NMOS, twice as wide
* Reference sample, X onto R
XMSN x smp r vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ R within 1 % of X in 28 ns at ss_cold; W=2 left R 20 mV behind
XMSP x smpb r vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ twice the NMOS, so their charges cancel near V_R
XCR r vssa sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF, so latch kickback moves R little
* Keeper, parks Y while the biases are off
XMKN y vdda vkeep vssa sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.7 ps=1.7 $ about 100 kohm, so it barely loads Y in operation
* Lower clamp: LVT diode-like follower from the replica bias
XMCL vdda vcl x vssa sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ carries 540 uA at the replica's level
* Upper clamp: PMOS from X to ground, referred to vdda
XMCU vssa vcu x x sky130_fd_pr__pfet_01v8 W=120 L=0.35 nf=4 ad=34.8 as=34.8 pd=241 ps=241 $ 60 times the bias block's replica diode, so it sinks 1.08 mA only once X reaches vdda and stays far below threshold in the working range; n-well on X
.ends
