* Current-steering DAC
.subckt apc_dac code5 code4 code3 code2 code1 code0 dd ddb iout ioutb iref ncas vdda vssa
* Code complements
XMIP0 codeb0 code0 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long: leakage in power-down; speed is not needed
XMIN0 codeb0 code0 vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long: leakage in power-down
XMIP1 codeb1 code1 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long: leakage in power-down; speed is not needed
XMIN1 codeb1 code1 vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long: leakage in power-down
XMIP2 codeb2 code2 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long: leakage in power-down; speed is not needed
XMIN2 codeb2 code2 vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long: leakage in power-down
XMIP3 codeb3 code3 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long: leakage in power-down; speed is not needed
XMIN3 codeb3 code3 vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long: leakage in power-down
XMIP4 codeb4 code4 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long: leakage in power-down; speed is not needed
XMIN4 codeb4 code4 vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long: leakage in power-down
XMIP5 codeb5 code5 vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long: leakage in power-down; speed is not needed
XMIN5 codeb5 code5 vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long: leakage in power-down

* Unit cells
* The kit's nfet_01v8 model is binned by finger width, so a 5 um finger carries 4 % (ff_hot) to 10 %
* (ss_cold) less than a third of a 15 um finger at the same bias. Draw M1 from these same units to keep code 30 on the reference.

* Bit 5: 32 unit cells, 576 uA
XMU5_0 s5_0 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_0 c5 ncas s5_0 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_1 s5_1 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_1 c5 ncas s5_1 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_2 s5_2 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_2 c5 ncas s5_2 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_3 s5_3 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_3 c5 ncas s5_3 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_4 s5_4 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_4 c5 ncas s5_4 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_5 s5_5 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_5 c5 ncas s5_5 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_6 s5_6 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_6 c5 ncas s5_6 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_7 s5_7 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_7 c5 ncas s5_7 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_8 s5_8 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_8 c5 ncas s5_8 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_9 s5_9 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_9 c5 ncas s5_9 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_10 s5_10 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_10 c5 ncas s5_10 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_11 s5_11 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_11 c5 ncas s5_11 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_12 s5_12 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_12 c5 ncas s5_12 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_13 s5_13 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_13 c5 ncas s5_13 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_14 s5_14 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_14 c5 ncas s5_14 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_15 s5_15 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_15 c5 ncas s5_15 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_16 s5_16 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_16 c5 ncas s5_16 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_17 s5_17 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_17 c5 ncas s5_17 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_18 s5_18 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_18 c5 ncas s5_18 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_19 s5_19 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_19 c5 ncas s5_19 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_20 s5_20 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_20 c5 ncas s5_20 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_21 s5_21 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_21 c5 ncas s5_21 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_22 s5_22 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_22 c5 ncas s5_22 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_23 s5_23 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_23 c5 ncas s5_23 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_24 s5_24 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_24 c5 ncas s5_24 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_25 s5_25 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_25 c5 ncas s5_25 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_26 s5_26 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_26 c5 ncas s5_26 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_27 s5_27 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_27 c5 ncas s5_27 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_28 s5_28 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_28 c5 ncas s5_28 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_29 s5_29 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_29 c5 ncas s5_29 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_30 s5_30 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_30 c5 ncas s5_30 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU5_31 s5_31 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC5_31 c5 ncas s5_31 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMS5 sum code5 c5 vssa sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ scaled with the bit current; under 0.1 V at ss_cold
XMSB5 ioutb codeb5 c5 vssa sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as its partner, so the cell sees one drop either way

* Bit 4: 16 unit cells, 288 uA
XMU4_0 s4_0 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC4_0 c4 ncas s4_0 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU4_1 s4_1 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC4_1 c4 ncas s4_1 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU4_2 s4_2 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC4_2 c4 ncas s4_2 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU4_3 s4_3 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC4_3 c4 ncas s4_3 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU4_4 s4_4 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC4_4 c4 ncas s4_4 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU4_5 s4_5 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC4_5 c4 ncas s4_5 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU4_6 s4_6 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC4_6 c4 ncas s4_6 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU4_7 s4_7 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC4_7 c4 ncas s4_7 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU4_8 s4_8 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC4_8 c4 ncas s4_8 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU4_9 s4_9 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC4_9 c4 ncas s4_9 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU4_10 s4_10 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC4_10 c4 ncas s4_10 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU4_11 s4_11 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC4_11 c4 ncas s4_11 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU4_12 s4_12 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC4_12 c4 ncas s4_12 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU4_13 s4_13 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC4_13 c4 ncas s4_13 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU4_14 s4_14 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC4_14 c4 ncas s4_14 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU4_15 s4_15 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC4_15 c4 ncas s4_15 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMS4 sum code4 c4 vssa sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ scaled with the bit current; under 0.1 V at ss_cold
XMSB4 ioutb codeb4 c4 vssa sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as its partner, so the cell sees one drop either way

* Bit 3: 8 unit cells, 144 uA
XMU3_0 s3_0 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC3_0 c3 ncas s3_0 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU3_1 s3_1 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC3_1 c3 ncas s3_1 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU3_2 s3_2 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC3_2 c3 ncas s3_2 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU3_3 s3_3 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC3_3 c3 ncas s3_3 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU3_4 s3_4 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC3_4 c3 ncas s3_4 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU3_5 s3_5 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC3_5 c3 ncas s3_5 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU3_6 s3_6 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC3_6 c3 ncas s3_6 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU3_7 s3_7 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC3_7 c3 ncas s3_7 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMS3 sum code3 c3 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ scaled with the bit current; under 0.1 V at ss_cold
XMSB3 ioutb codeb3 c3 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as its partner, so the cell sees one drop either way

* Bit 2: 4 unit cells, 72 uA
XMU2_0 s2_0 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC2_0 c2 ncas s2_0 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU2_1 s2_1 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC2_1 c2 ncas s2_1 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU2_2 s2_2 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC2_2 c2 ncas s2_2 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU2_3 s2_3 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC2_3 c2 ncas s2_3 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMS2 sum code2 c2 vssa sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ scaled with the bit current; under 0.1 V at ss_cold
XMSB2 ioutb codeb2 c2 vssa sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as its partner, so the cell sees one drop either way

* Bit 1: 2 unit cells, 36 uA
XMU1_0 s1_0 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC1_0 c1 ncas s1_0 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMU1_1 s1_1 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC1_1 c1 ncas s1_1 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMS1 sum code1 c1 vssa sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ scaled with the bit current; under 0.1 V at ss_cold
XMSB1 ioutb codeb1 c1 vssa sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as its partner, so the cell sees one drop either way

* Bit 0: 1 unit cell, 18 uA
XMU0_0 s0_0 iref vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit: 1/30 of M1's width, 18 uA
XMC0_0 c0 ncas s0_0 vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1/30 of M1C, so the unit drain sits where M1's does
XMS0 sum code0 c0 vssa sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ scaled with the bit current; under 0.1 V at ss_cold
XMSB0 ioutb codeb0 c0 vssa sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ same as its partner, so the cell sees one drop either way

* Data pair
XMD iout dd sum vssa sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate load the data driver is sized for; 1.134 mA at iout 0.9 V, ss_cold
XMDB ioutb ddb sum vssa sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMD

* Array lines
Cwsum sum vssa 20f $ wire estimate: sum from every code switch to the data pair
Cwc5 c5 vssa 10f $ wire estimate: bit 5 drains across 32 cells
Cwc4 c4 vssa 5f $ wire estimate: bit 4 drains across 16 cells
Cwiref iref vssa 30f $ wire estimate: gate line through the array
Cwncas ncas vssa 30f $ wire estimate: cascode line through the array
.ends
