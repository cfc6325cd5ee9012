Design failures
===============

Each entry is a failure met while the design was built, with its cause and
the fix that went in. Figures name the run that showed them; all are from
schematic simulation.

Compensation path
-----------------

Switch conduction shorter than the laser pulse
   In the first form of the compensation path the follower fed an always-on
   copy of S1 through a PMOS switch gated by D. S1 then carried the mirror
   current for 17 ps less than the monitor pulse at each one (a 0.3 pC
   shortfall over a 64-bit burst at typical, 1 Gb/s, zero density 0.5),
   because S1 hands the current over where its NMOS threshold crosses D,
   well above mid-swing, while the DAC pair hands over at the crossing of its
   gates. The compensation switch is now the mirror image of S1, driven by DB
   and D into the same node A, so the two switches hand the mirror's current
   over at the crossing of D and DB exactly as the DAC pair does.

Dummy sink left floating during zeros
   A dummy mirror output kept the follower's current constant through a
   D-gated switch. During zeros nothing fed the dummy's node, which fell to
   ground; each one then pulled Y down to 0.45 V and the follower's gate with
   it. The dummy switch was dropped. A bleed of one tenth of the reference now
   flows from Y at all times, which keeps the follower conducting through ones
   with a step of its source voltage small enough that the decision point
   moved by under 1 uA.

Follower gate pulled by its own Cgs
   The follower's gate sat on an 18 uA replica diode alone. The 240 um
   follower's gate-source capacitance coupled each step of Y into the gate,
   which moved by 0.4 V. A 0.8 pF MIM capacitor now holds the gate.

PMOS half of S1 off at ss_cold
   The first operating-point run of the core gave V_R = 0.81 V and a PMOS
   overdrive of -51 mV at ss_cold (``core_dc``). Two causes added up: the
   follower's gate bias ran out of headroom under 1.62 V, and S1's PMOS had its
   n-well on vdda, which raised its threshold by the body effect. The follower
   was widened to 240 um so that its gate fits, and S1's PMOS (and the rest
   divider's PMOS that tracks it) has its n-well on its source. The PMOS
   overdrive at ss_cold is now positive.

Lower clamp inside the working range
   The clamp's replica first set the clamp to carry the full reference at
   X = 0.65 V at typical, which is the bottom of the working range: ``core_dc``
   read 516 uA through the clamp at V_R - 250 mV. The replica's level device
   was widened so that the clamp acts about 100 mV lower. The clamp still
   leaks more than the plan's 0.12 uA at the bottom of the range at typical
   and ss_cold; that row is on the pending list.

Reference sample lagging X at ss_cold
   The first full sign-off run found no decision point at ss_cold, 1 Gb/s,
   zero density 0.75: X - R fell as the monitor current rose. R sat 21 mV
   above X when the sample switch opened, because the W = 2 um sample switch
   gave R (2 pF) a time constant of about 24 ns at ss_cold, so R still carried
   the previous burst. The sample switch is now W = 8 um (NMOS) and 16 um
   (PMOS); the same case then decided at -11.2 uA (``signoff sim ... decision
   --corner ss_cold --at rate=1e9 --at zd=0.75``).

Upper clamp that did not clamp
   At code 63 X rose to 2.3 V at every corner (``overload``). The clamp's gate
   first sat on the keeper's high-impedance divider, which X pulled up through
   the clamp's own gate capacitance. On Y it fared no better: once X and A pass
   D's high level by a threshold, the compensation switch's PMOS conducts and
   drags Y up with them. On the rest divider the clamp acted, but one standard
   threshold above V_R is 2.2 V at typical. The clamp is now referred to vdda:
   its gate is one Vsg of a 1/60 replica PMOS diode below vdda, so it sinks the
   excess as X nears vdda, with X at most 1.94 V at ff_hot and 6 mV under vdda
   at ss_cold.

Wake-up decision
   The first burst after power-down release decides 94 uA low at typical
   (``wakeup``). Its bias nodes are still moving when R is sampled 28 ns after
   release: the follower's gate charges through its 18 uA replica branch, and
   the follower's source Y and the cascode bias settle 25 to 30 ns after
   release. Parking the follower's gate at vdda in power-down was tried: it
   opened a 63 uA path through the replica diode and the rest divider in
   power-down, and with that path cut the first decision was still 85 uA low,
   because the gate then undershot. The change was taken back, and the row is
   on the pending list.

Latch
-----

Latch hysteresis
   A NAND SR latch loaded the StrongARM outputs with a capacitance that
   depended on the stored state, which moved the trip point by about 13 mV.
   Inverter buffers now feed a NOR SR latch.

Kickback offset
   The input pair drew equal charge from X (10.5 pF) and R (2 pF), which gave
   a -1.8 mV trip point. Half-size LVT dummies on strobe hand the charge back;
   the trip point is now 0.23 to 0.27 mV at every corner (``latch_trip``).

Latch leakage
   Regular-threshold PMOS devices in the buffers and the SR latch leaked
   200 nA at ff_hot. HVT devices cut it to 3 nA.

Mirror and DAC
--------------

Code 30 did not balance the reference
   The DAC's code-30 current came out 6.8 % low at typical and 10.5 % low at
   ss_cold against the mirror (``dac_static``). The kit's nfet_01v8 model
   depends on finger width, and the mirror's 15 um fingers do not match the
   DAC's 5 um units at the same bias. The mirror and the bias block's unit
   copies are now built from the same 5 um legs as the DAC, which brought the
   ratio within 0.07 % at every corner in the DAC's bench.

DAC leakage in power-down
   The DAC's code-complement inverters drew 314 nA from vdda in power-down at
   ff_hot through their off PMOS at L = 0.15 um. At L = 0.5 um they draw
   0.025 nA.

Counter
-------

Asynchronous load would not map
   ``if (!rst_n) code <= init`` became an asynchronous-load flop that the flow
   cannot map on sky130hd. Each code bit is now a flop with set and clear built
   from ``rst_n`` and ``init``.

Burst released twice
   A short ``pwr_dn`` pulse in mid-burst released the node again part-way
   through the data, and the count used a partial integration. A burst cut by
   power-down or reset is now skipped until ``burst_en`` has been low.

Strobe without a count
   ``pwr_dn`` reaching the synchroniser output exactly at the strobe edge left
   a strobe with no count. The strobe is now withheld once the first
   synchroniser stage holds ``pwr_dn``.

Setup at the slow corner
   The path from ``dec`` through the adder into the code register missed setup
   by 1.5 ns at the slow corner. Both steps are now computed ahead and ``dec``
   selects between them last.

Co-simulation bridges
   Three faults of the co-simulation wrapper were found before the loop ran:
   kit inverters wired in the wrong pin order (outputs stuck at 1.43 V), an
   inverting output bridge ahead of two inverters (code 26 read as 37), and
   the bridges' default 1 ns delays, which moved every input by 2 ns. The pin
   order is the kit's (A VGND VNB VPB VPWR Y), the bridges are non-inverting,
   and their delays are 10 ps in and 350 ps out, the latter the kit flop's
   clock-to-output time at typical.
