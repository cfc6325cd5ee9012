* Integrating node
.subckt apc_node x y r rst_int smp vcl vcu vkeep vdda vssa
* Control complements
XMI1P rstb rst_int vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the reset PMOS gate
XMI1N rstb rst_int vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2P smpb smp vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sample PMOS gate
XMI2N smpb smp vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Burst reset, X to the held level Y
XMRN x rst_int y vssa sky130_fd_pr__nfet_01v8_lvt W=30 L=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 10.5 pF within 2 mV in 20 ns at ss_cold
XMRP x rstb y vdda sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ as the NMOS, twice as wide
* Reference sample, X onto R
XMSN x smp r vssa sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ R within 1 % of X in 28 ns at ss_cold; W=2 left R 20 mV behind
XMSP x smpb r vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the NMOS, so their charges cancel near V_R
XCR r vssa sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF, so latch kickback moves R little
* Keeper, parks Y while the biases are off
XMKN y vdda vkeep vssa sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 100 kohm, so it barely loads Y in operation
* Lower clamp: LVT diode-like follower from the replica bias
XMCL vdda vcl x vssa sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ carries 540 uA at the replica's level
* Upper clamp: PMOS from X to ground, referred to vdda
XMCU vssa vcu x x sky130_fd_pr__pfet_01v8 W=120 L=0.35 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74 $ 18 times the bias block's replica diode, so it sinks the 594 uA excess of code 63 only with X near vdda and stays below threshold in the working range; n-well on X
.ends
