Design failures
===============

Each entry is a failure met while the design was built, with its cause and
the fix that went in. Figures name the run that showed them and say whether
they come from the schematic or from the extracted core.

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
   it. The dummy switch was dropped for a bleed of one tenth of the reference
   from Y, which kept the follower conducting through ones. The follower load
   that later replaced the bleed is fed from vdda in zeros, so its node never
   falls.

No switch at the D/DB crossing
   At every 1 Gb/s edge A dipped by 120 mV at tt and 200 mV at ss_cold for
   about 0.3 ns: D and DB crossed at about 1.1 V, where S1's NMOS had 0.4 V of
   drive, and both PMOS devices were off. The data driver is now a
   cross-coupled latch whose outputs overlap high, and each switch's PMOS gate
   comes from a local inverter on its NMOS gate line, so the incoming switch
   conducts before the outgoing one opens. A's dip is now 0.4 to 24 mV.

Follower current stepping at every edge
   The follower carried 594 uA in zeros and its 54 uA bleed in ones, so Y
   moved 160 to 170 mV at every edge. A follower load now draws the mirror's
   current from Y while S1 conducts. Switching the load by a D-gated device at
   first took charge out of X while X and Y were tied during the overlap
   (+9 to +17 uA at tt); an 8 pF capacitor on Y and a load switch on the
   compensation PMOS's gate fixed it.

Follower load and the active current
   The follower load is fed from vdda in zeros, so that its node never falls,
   and it holds A within a few mV between ones and zeros. It costs 304 uA, and
   ``supply`` read 1718 uA against 1.5 mA. Removing the follower's bleed,
   which the load makes redundant, brought it to 1665 uA. Two ways to save the
   rest were tried and taken back. The load's cascode switched onto ``ncas``
   kicked ``ncas`` by about 40 mV at each one and moved the decision point to
   -11.7 uA at ss_cold. The load switched at its drain and left unfed in zeros
   read 1406 uA, but its gate sits on ``iref``, and its channel swung between
   triode and saturation at every bit: in the sign-off run of commit 6f3c678
   the loop settled at codes 31 and 32 and the first burst after wake-up
   decided +35 to +56 uA, while the decision bench, which refers its currents
   to operating points, did not see it. The row stayed pending until the load
   got a gate line of its own (next entries).

Follower load switched at its drain by D
   The first cut of the load on its own line kept the drain switch, gated by
   D so that the load would take Y's current before the compensation switch
   let go. The follower then carried the mirror and the load together
   through both D/DB overlaps, and the load's node, charged from 0 V out of
   Y at each one, took about 40 fC more. Y sagged 10 to 15 mV through the
   burst: at ff_hot, 1 Gb/s, zero density 0.5, A in the zeros sat 11.4 mV
   under A in the ones and the decision point moved to +14.3 uA (schematic,
   runs outside CI). The switch now sits in the load's source, so its drain
   stays on Y, and shares the compensation PMOS's gate.

Follower load fed from the PMOS master
   The load's diode first took its current from a copy of ``p0``. The master
   sits at about 0.6 V source-drain voltage and the copy at 1.15 V, so the
   copy ran 13 % high at tt and 27 % at ff_hot, and a load of L = 0.15 lost
   another 9 % to the lower drain voltage it sees: 600 to 760 uA against the
   mirror's 540 uA (operating points on the schematic). The diode now copies
   the upper clamp's replica diode, whose standard-threshold PMOS sits at
   0.7 to 0.85 V, and the load is drawn at L = 0.35: within -7 to +5 % over
   the corners.

Charge of the load's gate on its own line
   At each one the load's channel forms out of its gate line, and its source,
   which floats up to 0.5 to 0.8 V in the zeros, falls onto vssa and pulls
   the line down through the gate: 49 to 79 mV on 0.13 pF, so that at mid-bit
   of an isolated one the load carries only 0.82 to 0.85 of the mirror's
   current and Y rises 14 to 20 mV (found by the review of the changed plan,
   extracted core). Four ways to give the charge back were tried. A dummy on
   the switch's gate for the earlier 30 um load cost 26 uA at 1 Gb/s and
   deepened A's dip to 49.2 mV at ff_hot. A MIM capacitor from the line to
   that gate, at the kit's smallest 2 by 2 um, gave back twice the charge
   (1.13 of the mirror at ss_cold, schematic). A MOS dummy of 1 by 2 um on
   that gate brought the load to 0.93 to 1.00 of the mirror (schematic), but
   slowed the compensation PMOS so that ``databuf_pulse`` read 9.1 ps at
   ss_cold against 5, and the active current 1478 uA. The same dummy on an
   inverter of its own read 1524 uA (extracted core). None was kept; the
   load's shortfall is on the pending list.

Hand-over timed by a latch on D and DB
   A latch set in the zeros and reset in the ones told the rising overlap from
   the falling one, so that the load could follow D's rise and DB's rise.
   It cost 43 uA at 1 Gb/s (schematic) and still took Y's current 150 ps after
   S1 began to take A's at ss_cold, behind the logic's own delay. Gating the
   load's switch with D alone made the hand-over make-before-break at both
   edges, but the follower then carried the mirror and the load together
   through both overlaps: 1530 uA of vdda on the extracted core against 1433 uA with
   the switch on ``comp_gate_p``. Neither was kept; the hand-over is listed
   on ``signoff/pending``.

Line capacitor that slowed the start-up
   At release ``vload`` follows ``vcu``, which overshoots while ``iref`` does,
   and then settles through its own diode. With 1 pF on the line it settled
   22 to 33 ns after release, with 0.5 pF 20 to 25 ns and with 0.24 pF up to
   26 ns (extracted core, fs), against the 24 ns of ``startup``. Parking the
   line on the keeper level in power-down, and closing its diode's foot only
   once the feed arrives, did not help: the overshoot sets the time. The line
   carries 0.13 pF now.

Ringing on Y
   With the follower gate's hold capacitor lifted for start-up, the follower's
   output looked inductive and Y rang at about 1 GHz. The 8 pF on Y damps it.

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
   The first burst after power-down release decided 94 uA low at typical and
   211 uA low at ss_cold (``wakeup`` of the first whole circuit). The cascode
   bias and the follower's gate charged through 18 uA replica branches and
   settled 30 and 60 ns after release, and until the cascode bias was up,
   M1's diode loop was open, so ``iref`` rose to 2 V and dragged the rest
   level down. R was then sampled while Y and A still moved. Parking the
   follower's gate at vdda was tried first and did not help. The fix is in the
   bias block: ``ncas`` is parked in power-down with its diode opened at the
   foot, the PMOS master runs at three unit copies, and the follower gate's
   hold capacitor returns to a node lifted to vdda at release. Every bias node
   now settles within 2 mV in 23.2 to 23.6 ns (``startup``), and the first
   burst decides within 15 uA at every corner.

Power drawn by the parked cascode bias
   Parking ``ncas`` at vdda drew about 100 uA through its diode in
   power-down. A foot switch now opens the diode in power-down, and ``ncas``
   is parked on the keeper level.

Rest level moved by the replica's current
   Raising the follower replica's current moved V_R by up to -60 mV, because
   its NMOS take-back did not match the replica PMOS, which nearly leaves
   saturation at ss_cold. A quarter-size twin of the replica branch, at the
   same finger width, now sets the take-back current.

Slow hold capacitor on the follower's gate
   A PMOS switch to a precharged hold capacitor was nearly off near vdda at
   ss_cold and left a 40 ns tail on ``vcb``. The capacitor's bottom plate is
   now lifted by an inverter, which carries ``vcb`` most of the way at once.

Keeper level away from V_R
   The keeper divider was 1:2 where the active divider is 4:3, with its PMOS
   n-well on vdda, and sat -65 to +20 mV from V_R. It is now a copy of the
   active divider in kind, as stacks of long devices. It tracks its bare
   divider within 9 mV, but V_R itself sits 10 to 40 mV under the bare divider,
   because the replica PMOS leaves saturation at the slow PMOS corners and
   the take-back over-sinks by 3.5 to 7.6 %. The keeper row is on the
   pending list with its three attempts.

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

Trip point set by the strobe driver
   The benches drove ``strobe`` through a kit inv_2 and inv_4, stronger than
   the buf_2 that drives it in the flow's netlist. With a buf_2 on the pin the
   latch tripped at -18.4 mV at tt, and three of 30 mismatch samples fell
   below the trip search's range, because the share of the input pair's
   kickback that lands on R (2 pF) arrives during a slower decision. The latch
   now buffers its own strobe through two local stages the size of the kit's
   inv_2 and inv_4, and trips at +0.49 mV at tt with buf_2 on the pin
   (``signoff sim signoff/apc.toml decision --corner tt``, schematic). The
   latch's trip point still follows its strobe edge, so the mismatch of the
   local stages adds to its offset: the decision-point mismatch rose from a
   sigma of 3.66 uA to 6.41 uA at tt (sign-off runs of commits 86d5687 and
   26e456a, schematic), still inside the 8.3 uA goal.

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

Counter current left out of the active current
   The supply bench measured ``vdda`` alone and the counter's current was
   reported apart, from the flow, so no row added the two. Counted on
   transistors (the flow's routed netlist, supply bench at tt, 1 Gb/s, zero
   density 0.5, commit 494f792), the counter drew 176 uA through a burst's
   data and the macro 1608 uA against 1500: all 27 flops ran on every edge,
   behind a clock tree of three clkbuf_16 and a dummy load. Smaller clock
   buffers alone gave 115 uA, and steps computed without registers 71 uA but
   missed setup by 2.07 ns, because synthesis folded ``dec`` into the adder.
   One gate under the flow's clock tree gave 62 uA and missed the output
   budget by 0.74 ns, the tree adding 0.9 ns of latency. The counter now
   gates its sequencer, its steps and its code with three of the kit's gate
   cells, each driving its flops without a tree: 10 uA of ``vddd`` and
   1440 uA in all (commit 126bb00; 20 uA and 1450 uA from commit 0623712,
   which counts the clock's driver too).

Strobe late behind its clock gate
   With the gates in and the output budgets unchanged, the flow kept a slow
   delay cell as ``strobe``'s port buffer, and ``strobe`` left its pin
   2.06 ns after the edge at the slow corner (1.91 ns before the gates). The
   latch then had 0.79 ns to return ``dec`` against the 0.95 ns it takes to
   resolve 1 mV at ss_cold (flow's timing of commit 126bb00). ``strobe`` now
   has an output budget of its own, 1.9 ns after the edge, and ``dec`` an
   input delay of 2.75 ns, the sum with the latch's delay: ``strobe`` leaves
   at 1.78 ns and the latch has 0.97 ns (commit 0623712).

Co-simulation bridges
   Three faults of the co-simulation wrapper were found before the loop ran:
   kit inverters wired in the wrong pin order (outputs stuck at 1.43 V), an
   inverting output bridge ahead of two inverters (code 26 read as 37), and
   the bridges' default 1 ns delays, which moved every input by 2 ns. The pin
   order is the kit's (A VGND VNB VPB VPWR Y), the bridges are non-inverting,
   and their delays are 10 ps in and 350 ps out, the latter the kit flop's
   clock-to-output time at typical.

Drawn core
----------

Gate line coupled to X in the drawn core
   The first drawing put S1's gate riser (D) beside S1's own X riser and
   next to S1's PMOS, and the compensation switch's gate riser (DB) beside
   its Y riser. Magic's extraction gave 2.81 fF from D to X against 0.035 fF
   from DB to X, and 2.98 fF from DB to Y against 0.73 fF from D to Y: about
   5 uA of decision error at 1 Gb/s by the architecture's 9 uA for 5 fF.
   Moving the risers apart and narrowing the source and drain bars over the
   gates took off only 0.7 fF, because each riser shields its neighbour in
   Magic's model. D and DB now rise as a pair on the axis between the two
   switches, between vssa shield risers. As plain neighbours the pair's own
   tracks coupled D to DB by 10 fF, which slowed both edges and raised the
   DAC pair's dip to 104 mV at sf (limit 100); a vssa shield track now runs
   between them. D to X reads 1.32 fF and DB to X 0.01 fF in the extraction
   of commit c55149d: the rest is D's coupling inside S1, whose gate fingers
   lie beside S1's own X strips, and it has no counterpart on DB.

Extracted core twice as slow as the schematic
   Magic extracts each finger as a device, so the core's 29 schematic
   devices became 233, and a decision run took 55 s against 27 s on the
   schematic at tt. Magic's own merge writes m= copies, which would share one
   mismatch draw of a single finger. ``layout/extract.py`` merges the fingers
   that share all four nets, type and size into one multi-finger device with
   W summed and nf counted, as the schematic has them, and keeps every
   coupling capacitor; a decision run on it took 24.5 s against 22.7 s on
   the schematic, both by hand at tt, 1 Gb/s, zero density 0.5.

Body wiring hidden from a replica
   With the core drawn, the bench ``core_dc`` first read S1's thresholds from
   bench replicas driven by copies of the core's nets. A replica cannot see
   a device's own body wiring: with S1's PMOS n-well planted on vdda the
   replica still read 101 mV of overdrive at ss_cold where the device itself
   had -37 mV (schematic runs outside CI). ``layout/extract.py`` now names
   each merged device after its schematic device on the same nets, and the
   bench probes S1's own devices, drawn or not.

Upper clamp leaking with narrow fingers
   Folding the upper clamp from four 30 um fingers to twelve of 10 um raised
   its current at V_R + 250 mV at sf from 0.118 to 0.128 uA, and eighteen
   fingers of 6.8 um, the width of its replica diode, to 0.140 uA (limit
   0.12; schematic runs of ``core_dc`` outside CI). The clamp keeps its four
   30 um fingers and is drawn taller than the rest of its row.

Substrate capacitance landing on Y
   The first extraction ran Magic on the layout with its device cells. Magic
   then merged the cells' substrate nodes into one and named it after the
   follower's isolated p-well, so every wire's capacitance to the substrate
   (about 670 fF in all) was written to Y, and a bias bench's start-up
   points moved with it. ``layout/extract.py`` now flattens the layout
   before it extracts, as signoff's own extraction does; the substrate
   capacitance then lands on vssa.

Shield track left floating
   The first vssa shield between D's and DB's tracks met the shield risers
   on the axis only below the vssa track, where they had no via, so the
   shield floated. The startup bench's operating point then found a
   singular matrix and fell back to gmin stepping, and the keeper level read
   31 mV low at tt. The shield risers now reach the vssa track, and
   ``layout/extract.py`` stops on any net that Magic has to name itself,
   since every net of the core is labelled.

Bias start-up slowed by the drawn core
   On the extracted core the cascode bias ``ncas`` took 24.4 to 25.8 ns to
   settle within 2 mV after release, against 23.0 to 23.4 ns on the
   schematic (limit 24 ns; ``startup`` runs outside CI). Without the core's
   wiring capacitors it took 24.2 ns at ff_hot, and with the mirror's
   mid-node junctions also set back to the schematic's 23.6 ns: the cascode
   islands carry about twice the schematic's diffusion on ``m1mid`` and
   ``m2mid``, and ``ncas`` and ``iref`` ran tracks across the cell. ``ncas``
   and ``iref`` now leave the cell at its bottom edge, ``vcb`` and ``vkeep``
   at its left, and the bias block's ``ncas`` branch runs at 1.5 times its
   current with its diode scaled to keep ``ncas`` within 1 mV of its level
   at ss_cold (an equal scaling lowered it 9 mV and the mirror's margin to
   97 mV). ``startup`` then reads 22.1 to 23.8 ns on the extracted core.

Bias branches cut for the active current
   Cutting the ``ncas`` branch to 39 uA made it settle 30 ns after release
   (schematic). A boost during the parked time after release, three times
   the branch's current until ``rst_int`` first fell, did not help: ``p0``,
   which feeds every PMOS branch, arrives only as ``iref`` rises, about 10 ns
   after release, and the boost's end stepped ``ncas`` by 25 mV. At 78 uA
   ``ncas`` settled in 24.4 ns on the extracted core; the branch runs at
   94 uA. Halving the follower replica made ``vcb`` and ``vrep`` settle at
   25 ns and moved the keeper's offset by 10 mV at ff_hot; halving the
   master made ``iref`` settle 3 ns later; halving the upper clamp's replica
   slowed ``vcu`` and ``vload`` past 26 ns; halving the lower clamp's
   replica and the rest-level divider raised the clamp's rest current from
   0.33 to 0.76 uA and the keeper's offset to 32 mV at ss_cold (schematic).
   None of these was kept. A narrower ``ncas`` diode, at the old density,
   raised the mirror's margin to 137 mV but lowered its clamped margin to
   -77.5 mV at ff_hot, so the diode keeps the width that leaves 100.6 mV and
   -19.8 mV (extracted core).

Gate contacts shorted by the guard ring's strap
   The follower load's sink is 15 fingers of 1 um. At L = 0.15 and 0.25 the
   kit's generator put every other gate contact above the fingers, and the
   strap that joins the guard ring's top side to its riser ran over them: LVS
   found 7 of the 15 fingers with their gate on ``vssa``. At L = 0.35 the
   contacts fit below the fingers; the schematic's sink and diode are drawn
   at that length.

Trip search contradicting itself on the extracted core
   In the first sign-off run on the extracted core, one ss_cold mismatch
   sample of ``decision`` gave no figure: its last two search strobes
   decided high at -5.63 mV and low at -5.26 mV. The post script refused
   any final bracket that contradicted itself by more than 0.25 mV. At
   ss_cold X - R moves by about 1 mV between strobes and the latch's
   decision depends on its history by up to 2 mV (see the trip search moved
   after the bursts, below), so the script now reads a bracket that
   contradicts itself by up to 1 mV at its midpoint and still refuses more.

Benches
-------

Latch memory in the trip search
   With 2.5 ns low phases at ss_cold the latch carried memory from one strobe
   to the next, and in one mismatch sample the first search strobe decided
   high at -5.06 mV while later strobes decided low up to -4.36 mV. The low
   phase is now 5 ns and one lead strobe is not read.

Node history after the trip search
   At ss_cold a burst after a 12 ns park ended 5 mV away from a later burst at
   the same current, because R recovers slowly from the search. The node is
   parked 48 ns after the search, which brings the two within 0.3 mV.

Hold figures read off the driver's timing
   The first hand-over rows took the middle of each one from the bench's data
   timing. D lags it by 0.35 to 0.55 ns, so the middle of a short one fell on
   the hand-over spike and read -43 mV at ff_hot. The middles are now taken
   between D's own crossings.

Loop command that started six loops
   ``make loop`` passed ``--at rate=1e9,zd=0.5``, which ``signoff`` reads as
   two values of ``rate``: it started six loops, three with a zero-density
   value as the rate, and one hung. ``scripts/loop.py`` now checks the case,
   passes one ``--at`` a parameter and prints each burst's code as it comes.

Power-down read after a long settle
   ``powerdown`` ran 2 us of data at 1 Gb/s to let the parked nodes settle,
   which took 4.7 CPU-minutes. It now starts from the operating point with
   ``pwr_dn`` high and averages 40 ns; both read 3.494 uA at ff_hot.

Benches slowed by their own stimulus
   Kit inverter chains on every pin, static ones included, made up a third of
   the loop benches' devices, and the supply bench ran the co-simulated
   counter. A single XSPICE bridge in a deck holds its time step to a
   truncation tolerance of 1, which doubled the time points of a decision run
   and tripled its CPU time. The pins are now driven by the flow's buf_2,
   static pins and the loop's code pins are held through its output
   resistance, the counter's own inputs are bench events, and the supply and
   latch benches have no bridges.

Trip search moved after the bursts
   To save about 8 % of a decision run, the trip search was tried right
   after the second burst's decision, with no park before the first burst.
   At ss_cold it gave trip points from -0.9 to +1.3 mV depending on where
   X - R started, because the lower clamp's rest current and the latch's net
   kick per strobe move X - R between strobes and the latch's decision there
   depends on its history by about 2 mV. The search stays before the bursts,
   where every run of a corner sees one history (runs outside CI on the
   schematic of commit 26e456a).

Loop benches at the default trtol
   XSPICE cuts trtol to 1 when a circuit holds code models, and the loop
   benches' co-simulation does. Setting ``xtrtol`` back to 7 saved a third of
   their CPU, but the loop at 1 Gb/s and zero density 0.75 then settled at
   codes 31 and 32 (sign-off run of commit 9c1e67d). The loop benches run at
   trtol 1 again.

Figures that moved between identical runs
   Two clean-clone CI runs of commits 4fa2aea and cd5b1c2, which differ in no
   circuit or bench, gave different figures: -4.078 against -4.082 uA for the
   decision point at tt, 1 Gb/s and zero density 0.5, and -11.49 against
   -9.76 uA for the first burst after wake-up at sf, whose operating point
   ngspice reaches only through its transient fallback. Magic had written the
   same 113 elements of the extracted core in another order and under other
   names, and ngspice's matrix, and with it every result, follows the order.
   ``layout/extract.py`` now writes the netlist in a sorted order that depends
   only on what was extracted, and ``tests/test_extract.py`` shuffles Magic's
   lines to check it.

Per-burst model
---------------

Edge samples crossing at slow and cold
   The model's edges deck first read X - R half a bit before each rise and
   half a bit after each fall. At ss_cold D stays high for 1.35 ns of each
   2 ns period, so the sample after one one fell later than the sample
   before the next, and the fit of the edge charges left 8.8 fC rms. The
   model's decision point at 1 Gb/s and zero density 0.5 read -25 uA against
   the transistors' -3.4 uA. The deck now reads each zero in the middle of
   D's own low phase, between its crossings of mid-supply, and the fit leaves
   0.98 fC at ss_cold (runs outside CI on the extracted core, before commit
   9f7a276).

Edges deck clamped without compensation
   With ten isolated ones a burst, the variant without the compensation
   switch drove X toward the lower clamp before the long run, whose slopes
   then gave an integrating capacitance of 35.9 pF and a decision-point
   error of -119 uA even with all ones. Six isolated ones leave X within
   about 100 mV of R, the capacitance reads 13.1 pF and the all-ones case
   -1.6 uA (``make records`` at tt). The designed comparator's agreement
   moved by 0.1 uA or less with the change.

