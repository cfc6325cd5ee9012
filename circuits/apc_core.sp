* Comparator core
.include apc_switch.sp
.include apc_node.sp
.include apc_mirror.sp
.subckt apc_core x r iref d db rst_int smp ncas vcb vcl vcu vkeep vdda vssa
xswitch x a y d db vcb iref vdda vssa apc_switch
xnode x y r rst_int smp vcl vcu vkeep vdda vssa apc_node
xmirror iref a ncas vssa apc_mirror
Cwa a vssa 30f $ wire estimate: A between S1, the compensation switch and the mirror
Cwx x vssa 100f $ wire estimate: X from the pad to S1, reset and latch
Cwy y vssa 30f $ wire estimate: Y between the follower, the compensation switch and the reset
.ends
