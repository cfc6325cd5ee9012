* Reference cascode mirror
* Every device is built from the DAC's unit leg (5 um fingers), because the
* kit's model depends on finger width: 15 um fingers copy 7 % high into the
* DAC's 5 um units at typical and 10 % at ss_cold.

.subckt apc_mirror iref a a2 ncas vssa
.subckt apc_mirror_leg drain gate cascode vssa
XMU mid gate vssa vssa sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 18 uA at 0.14 V overdrive; L=1 for matching
XMC drain cascode mid vssa sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ cascode; short, so its Vgs leaves the unit 100 mV over Vdsat
.ends

* Input: 30 legs, diode through their cascodes
XM1_01 iref iref ncas vssa apc_mirror_leg
XM1_02 iref iref ncas vssa apc_mirror_leg
XM1_03 iref iref ncas vssa apc_mirror_leg
XM1_04 iref iref ncas vssa apc_mirror_leg
XM1_05 iref iref ncas vssa apc_mirror_leg
XM1_06 iref iref ncas vssa apc_mirror_leg
XM1_07 iref iref ncas vssa apc_mirror_leg
XM1_08 iref iref ncas vssa apc_mirror_leg
XM1_09 iref iref ncas vssa apc_mirror_leg
XM1_10 iref iref ncas vssa apc_mirror_leg
XM1_11 iref iref ncas vssa apc_mirror_leg
XM1_12 iref iref ncas vssa apc_mirror_leg
XM1_13 iref iref ncas vssa apc_mirror_leg
XM1_14 iref iref ncas vssa apc_mirror_leg
XM1_15 iref iref ncas vssa apc_mirror_leg
XM1_16 iref iref ncas vssa apc_mirror_leg
XM1_17 iref iref ncas vssa apc_mirror_leg
XM1_18 iref iref ncas vssa apc_mirror_leg
XM1_19 iref iref ncas vssa apc_mirror_leg
XM1_20 iref iref ncas vssa apc_mirror_leg
XM1_21 iref iref ncas vssa apc_mirror_leg
XM1_22 iref iref ncas vssa apc_mirror_leg
XM1_23 iref iref ncas vssa apc_mirror_leg
XM1_24 iref iref ncas vssa apc_mirror_leg
XM1_25 iref iref ncas vssa apc_mirror_leg
XM1_26 iref iref ncas vssa apc_mirror_leg
XM1_27 iref iref ncas vssa apc_mirror_leg
XM1_28 iref iref ncas vssa apc_mirror_leg
XM1_29 iref iref ncas vssa apc_mirror_leg
XM1_30 iref iref ncas vssa apc_mirror_leg
* Output at the switch node A: 30 legs, 1:1
XM2_01 a iref ncas vssa apc_mirror_leg
XM2_02 a iref ncas vssa apc_mirror_leg
XM2_03 a iref ncas vssa apc_mirror_leg
XM2_04 a iref ncas vssa apc_mirror_leg
XM2_05 a iref ncas vssa apc_mirror_leg
XM2_06 a iref ncas vssa apc_mirror_leg
XM2_07 a iref ncas vssa apc_mirror_leg
XM2_08 a iref ncas vssa apc_mirror_leg
XM2_09 a iref ncas vssa apc_mirror_leg
XM2_10 a iref ncas vssa apc_mirror_leg
XM2_11 a iref ncas vssa apc_mirror_leg
XM2_12 a iref ncas vssa apc_mirror_leg
XM2_13 a iref ncas vssa apc_mirror_leg
XM2_14 a iref ncas vssa apc_mirror_leg
XM2_15 a iref ncas vssa apc_mirror_leg
XM2_16 a iref ncas vssa apc_mirror_leg
XM2_17 a iref ncas vssa apc_mirror_leg
XM2_18 a iref ncas vssa apc_mirror_leg
XM2_19 a iref ncas vssa apc_mirror_leg
XM2_20 a iref ncas vssa apc_mirror_leg
XM2_21 a iref ncas vssa apc_mirror_leg
XM2_22 a iref ncas vssa apc_mirror_leg
XM2_23 a iref ncas vssa apc_mirror_leg
XM2_24 a iref ncas vssa apc_mirror_leg
XM2_25 a iref ncas vssa apc_mirror_leg
XM2_26 a iref ncas vssa apc_mirror_leg
XM2_27 a iref ncas vssa apc_mirror_leg
XM2_28 a iref ncas vssa apc_mirror_leg
XM2_29 a iref ncas vssa apc_mirror_leg
XM2_30 a iref ncas vssa apc_mirror_leg
* Bleed for the compensation follower: 3 legs, 54 uA
XM3_01 a2 iref ncas vssa apc_mirror_leg
XM3_02 a2 iref ncas vssa apc_mirror_leg
XM3_03 a2 iref ncas vssa apc_mirror_leg
.ends
