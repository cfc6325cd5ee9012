bedrail-apc design
==================

The comparator core integrates the difference of monitor and reference
current on the photodiode's own capacitance and holds its decision point,
untrimmed, by keeping the switch node A still through every data edge. This
document describes the parts that do so: the compensation network with its
follower load, the bias block that feeds them, and the drawn core. It then
lists where the design leaves the document APC macro architecture and the
bench settings that matter. The macro's function, pins, timing and figures
are in the bedrail-apc datasheet and are not repeated here.

The compensation network
------------------------

S1 and the compensation switch form a pair on the switch node A. During ones
S1 carries the mirror's current from X. During zeros and gaps the
compensation switch, the mirror image of S1 driven by DB and D, carries it
from Y, where a wide LVT follower holds the rest level. The follower's gate
comes from a replica MOS diode at the same current density. While S1
conducts, the follower load draws the same current from Y, so the follower
carries one current in ones and zeros and Y does not step at the edges. An
8 pF capacitor on Y takes up the edge charge of the compensation switch and
the load.

The hand-over
~~~~~~~~~~~~~

The hand-over is make-before-break. The data driver's outputs D and DB overlap
high, crossing at 736 to 836 mV over the corners (own row
``databuf_crossing``), and each
switch's PMOS gate comes from a local inverter on its NMOS gate line, so both
halves of the incoming switch conduct before the outgoing switch opens. One
driver pair drives S1, the compensation switch and the DAC's data pair, so S1
hands the mirror's current over at the same instant as the DAC steers the
laser current.

While the two switches overlap, X and Y are tied through them. At typical the
model's tie terms put X's loss toward Y at 6.8 % of X - R at each one (0.73 pF
against 10.8 pF, sign-off run of commit 0eac36a). The decision
point is unaffected, but the decision slope falls; its figures are in the
bedrail-apc datasheet, section What is not met.

The follower load
~~~~~~~~~~~~~~~~~

The load is a sink from Y, switched at its source, on a gate line of its own.

.. list-table::
   :header-rows: 1
   :widths: 8 24 18 50

   * - Part
     - Device
     - Nets
     - Why
   * - XMLU
     - nfet_01v8, W=15 L=0.35, 15 fingers of 1 um
     - drain Y, gate ``vload``, source ``load``
     - Fifteen copies of the bias block's 1 um diode finger, so it sinks
       fifteen times the diode's 36 uA, the mirror's 540 uA. Narrow fingers
       take little channel charge from the line; L=0.35 is the shortest that
       keeps the drawn gate contacts on one side.
   * - XMLY
     - nfet_01v8, W=5 L=0.15
     - ``load`` to vssa, gate ``comp_gate_p``
     - Source switch, about 0.1 V at ss_cold, copied under the bias block's
       diode. Small, so the compensation PMOS's gate stays fast.
   * - XCL
     - MIM, 8 by 8 um, 0.13 pF
     - ``vload`` to vssa
     - Holds the line between the sink's edges. With 0.24 pF the line
       settled 26 ns after release at fs, past the 24 ns before ``rst_int``
       falls.
   * - XCY
     - MIM, 80 by 50 um, 8 pF
     - Y to vssa
     - Takes up the edge charge of the compensation switch and the load;
       4 pF left twice the error per edge at ff_hot.

The switch shares the compensation PMOS's gate, so the sink takes Y's current
as that PMOS lets go, and drops it once the compensation NMOS has closed
again. With the switch at the source, the sink's drain stays on Y and never
charges a collapsed node from it. In zeros and gaps, and while the node is
parked between bursts with data low, the sink draws nothing. Its gate line
``vload`` carries nothing else, so the sink's switching never reaches
``iref``, ``ncas`` or the DAC.

At each one the sink's source falls from 0.5 to 0.8 V onto vssa and pulls
``vload`` 50 to 80 mV down through the gate, so at mid-bit of an isolated
one the sink carries 0.82 to 0.85 of the mirror's current and Y rises 14 to
20 mV; a long run of ones settles within a few percent. The decision rows
hold; the shortfall and the hand-over's timing are on the pending list.

The PMOS gate drivers of S1 and the compensation switch (W=6 over 12) drive
0.15 pF of switch gate and about 30 fF of track, a fan-out of about six on
their 35 fF of D or DB. Their supply current is mostly that load's own charge
(66 and 69 uA at 1 Gb/s, zero density 0.5, tt). Smaller drivers would slow
the PMOS edges, whose lag behind the NMOS already sets A's dip, and were not
tried; the data driver, whose outputs carry about 150 fF each, is unchanged.

Three earlier loads are recorded in Design failures, section Compensation
path, Follower load and the active current. Fed from vdda in zeros, the load
drew its current there too. With its cascode switched onto ``ncas``, it kicked
``ncas`` at each one. Switched at its drain with its gate on ``iref``, it
disturbed the mirror's gate line and the loop settled off balance.

Without the network
~~~~~~~~~~~~~~~~~~~

``make compensation`` runs the decision bench at one corner, 1 Gb/s and zero
density 0.5 on the design and on a copy with the compensation switch taken
out (the patch ``tests/variants/no_compensation.patch``; the follower and its
load stay, since the burst reset takes the rest level from Y). Both run on the
core's schematic, since the patch changes the schematic and not the layout.
These figures are from a run at tt on the schematic of commit 88b1142,
before the follower load took its own gate line:

============================== ==================================================
Design                         Decision-point error
============================== ==================================================
With the compensation network  -2.47 uA
Without it                     No decision point: X sits on the lower clamp,
                               387 to 405 mV below R at the strobe, in all four
                               straddling runs from -548 uA to +6 uA, and the
                               latch decides low in each
============================== ==================================================

Without the network, A falls in every zero, the mirror draws the charge back
from X at each one, and X is pulled onto the lower clamp within the burst.

The bias block
--------------

Every bias line derives from ``iref``. A PMOS master on three unit copies of
M1 (node ``p0``) feeds the cascode, follower and lower clamp branches. The
upper clamp's replica takes two unit copies of M1 directly, and the follower
load's line copies that replica. Currents are the design values at tt.

.. list-table::
   :header-rows: 1
   :widths: 12 44 12 32

   * - Line
     - Built from
     - Current
     - In power-down
   * - ``p0``
     - XMU1, 3/30 of M1, sinking from the PMOS diode XMPM
     - 54 uA
     - Lifted to vdda by XMPDP
   * - ``ncas``
     - XMPC from ``p0`` into the diode XMNC on its foot XMNS
     - 94 uA
     - Foot opened, XMPC's source cut by XMPCS, line parked on ``vkeep``
   * - ``vcb``
     - XMPF from ``p0`` into the follower's replica diode XMFR, held by
       0.8 pF (XCCB) on a node lifted to vdda at release
     - 72 uA
     - Pulled to vssa; the capacitor's lower plate held on vssa
   * - ``vrep``
     - Balance divider XMBN, XMBP on the replica's source; XMU2 takes back
       the replica's 72 uA, set by a quarter-size copy (XMPT, XMFT, XMDT)
     - 18 uA in the copy
     - Divider cut by XMBS
   * - ``vcl``
     - XMPL from ``p0`` into the replica clamp XMLD on the level XMLO
     - 36 uA
     - Pulled to vssa
   * - ``vcu``
     - XMUC3, two unit copies of M1, from the PMOS replica diode XMUCD
     - 36 uA
     - Lifted to vdda, so the upper clamp is off
   * - ``vload``
     - XMPV, a copy of XMUCD, into the diode XMVD on its foot XMVS
     - 36 uA
     - Foot opened, line parked on ``vkeep``
   * - ``vkeep``
     - Keeper divider, nine LVT NMOS over seven LVT PMOS of L=2.5
     - always on
     - Parks Y through the core's keeper, and X and R through the closed
       reset and sample switches; ``ncas`` and ``vload`` are parked on it

The bias block draws 367 uA at tt (a current meter on its supply in the
``supply`` bench, extracted core, run outside CI on this design),
against the 250 uA budget for bias and V_R in the architecture's section
Budgets.

The cascode branch runs at 94 uA at tt (XMPC W=96 in 12 fingers, its diode
XMNC W=4.75 in 5 fingers, a little under its old density, which leaves the
mirror's closed margin at 100.6 mV at ss_cold). That is enough for
``ncas`` to recover from the cascodes' kick when ``iref`` rises within 24 ns
of release at every corner; 78 uA took 24.4 ns on the drawn core. The branch
ran at 135 uA before the follower load moved to its own line.

The follower load's line ``vload`` is a diode of its own, one 1 um finger of
the load (XMVD) over a foot (XMVS, W=0.42 L=0.19) that is 1/15 of the load's
switch, so the diode sees the load's source drop. Its 36 uA comes from XMPV, a
copy of the upper clamp's replica diode. Copies of ``p0`` carried 13 % (tt) to
27 % (ff_hot) more, since ``p0``'s master sits at far less source-drain
voltage. In power-down the foot opens and XMPDV parks the line on the keeper
level, 0.13 to 0.25 V under its working level. ``vload`` is one of the bias
nodes that must settle within 2 mV before ``rst_int`` falls.

The drawn core
--------------

``layout/apc_core.tcl`` draws the comparator core with Magic and the kit's
own device generators, and wires every device itself. ``make layout`` runs it
and then ``layout/extract.py``, which extracts the layout flat with Magic
(capacitance only) and writes the netlist that every bench simulates. Neither
the GDS nor the netlist is committed. ``layout/plot.py`` draws the picture in
the bedrail-apc datasheet, section Plots, from the GDS.

The core is 201.6 by 159.9 um, or 32,233 um2 by signoff's figure (``make
layout`` and ``signoff/core.toml`` of this design). It has two rows of devices:
the switch row, with a channel of metal2 tracks above and below it, and the
mirror array under it. Each terminal rises on a metal3 riser to its net's
track.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - How it is drawn
   * - Mirror
     - M1 and M2 interdigitated finger by finger as ABBA, fifteen times, in
       one row of 62 fingers of 5 um by 1 um, so both centroids lie on the
       axis. One dummy finger at each end has its gate and strips on the
       neighbouring drain. Each drain strip carries its pair's cascode island
       right above it, and dummy islands close the cascode row. All fingers
       face one way.
   * - Mirror sources
     - Every source strip is shared by one finger of M1 and one of M2. It
       drops on metal2 to a 4.2 um bus under the array. A single metal3 feed
       at the array's centroid joins that bus to the ``vssa`` pin, and the
       other returns reach the pin on a trunk of their own.
   * - S1 and the compensation switch
     - Mirror images about the axis, where A's risers go down to the mirror.
       Each switch has its own guard ring, and each PMOS has its own n-well:
       S1's on X and the compensation switch's on Y.
   * - D and DB
     - They rise as a pair on the axis between three vssa shield risers, and
       run next to the switch row with a vssa shield track between them. They
       leave the cell at its top edge, above the switches.
   * - X
     - A 2 um track, with S1, the reset, sample and clamp devices on the
       right-hand half of the row.
   * - R
     - R's 2 pF MIM capacitor sits at the top right, on the latch side,
       beside X's and R's pins.
   * - Follower
     - An isolated p-well on Y inside a deep n-well, whose n-well ring is
       tapped to vdda.
   * - Follower load
     - The sink MLU, 15 fingers of 1 um, and its switch MLY sit in the switch
       row between the keeper and the compensation PMOS's gate driver, with
       the node ``load`` on a track under the row. CL, the 0.13 pF on
       ``vload``, sits above the channel between Y's capacitor and R's.
   * - Pins
     - Metal2 track ends: X, R, ``rst_int``, ``smp``, ``vcl``, ``vcu`` and
       vdda on the right edge; ``vcb``, ``vkeep`` and ``vload`` on the left
       edge, beside the follower and the keeper. ``iref`` and ``ncas`` leave
       at the bottom edge beside the array's feed, D and DB at the top, and
       the ``vssa`` pin is the foot of the feed.
   * - Wells and substrate
     - Every n-well, isolated p-well and the substrate is tapped at its own
       potential.

Signoff's configuration ``signoff/core.toml`` (kind analog) checks the layout:
DRC in the kit's KLayout deck and in Magic's full rules, LVS by Magic and
netgen, and the extracted netlist. It also runs the locked row
``core_decision_error`` on the extracted core.

Magic extracts one device a finger, 207 of them.
``layout/extract.py`` merges the fingers that share all four nets, type and
size into one multi-finger device, as the schematic draws them, and names each
after its schematic device. It keeps all of Magic's coupling capacitors,
1446 fF in all. Signoff
checks that this netlist matches the schematic and that it holds at least half
of Magic's capacitance. The merged device takes one mismatch draw scaled by
its whole area, as in the schematic. Why the fingers are merged, and what it
saves in run time, is in Design failures, section Drawn core, Extracted core
twice as slow as the schematic.

Drawing the core changed the circuit in four places, each recorded in Design
failures, section Drawn core:

- The switches, the lower clamp and the follower are folded into fingers of
  8 to 10 um, and the upper clamp keeps its 30 um fingers, since narrower
  ones leak more at sf.
- Y's capacitor is 80 by 50 um in place of 100 by 40 um, for the same 8 pF,
  so that D and DB can leave the cell above the axis.
- The drawn core slowed ``ncas`` after release, and the bias block's cascode
  branch was raised to 135 uA for it. It now runs at 94 uA (section The bias
  block).
- The wire estimates on D and DB in the analog top are 20 fF each, in place
  of 40 fF. They cover the wires from the data driver to the core's pins and
  to the DAC pair, since the core's own wiring on D and DB is extracted:
  34.6 fF on D and 35.8 fF on DB inside the core.

The layout script computes the mirror's source drop from the drawn geometry
at typical sheet resistance (metal2 0.125 and metal3 0.047 ohm/sq), with each
device's 540 uA. These figures are from ``make layout`` at commit c55149d;
the array, its bus and its feed are drawn as then:

=================================================== ======================================
Figure                                              Value
=================================================== ======================================
Worst source drop that M1 and M2 do not share       0.000 mV: every source strip carries
                                                    one finger of each
Largest source drop from the pin, shared by M1, M2  0.40 mV (0.31 mV along the bus,
                                                    0.09 mV in the feed)
=================================================== ======================================

D's and DB's coupling to the integrating nodes, from the extracted netlist of
``make layout`` on this design:

===== ================================= =================================
Net   D                                 DB
===== ================================= =================================
X     1.32 fF                           0.01 fF
A     0.70 fF                           0.70 fF
Y     0.24 fF                           1.45 fF
===== ================================= =================================

Most of D's coupling to X is inside S1: its gate fingers lie beside S1's own
X strips, which DB has no counterpart to. By the architecture's measure, 5 fF
of unbalanced coupling is about 9 uA at 1 Gb/s, so D's excess over DB on X
is worth about 2.4 uA; the decision
rows include it.

Departures from the architecture
--------------------------------

These are the points where the design differs from the document APC macro
architecture.

- The compensation path is the mirror image of S1 (a switch driven by DB on
  its NMOS and D on its PMOS, from Y to A), fed by a wide LVT follower whose
  body sits on its source in an isolated p-well. That document (section
  Voltage plan) leaves the path's form open; a MOS diode in series from vdda
  has no headroom at 1.62 V, slow and cold. The MOS diode of the technique is
  the follower's replica, which sets the follower's gate.
- The upper clamp is a PMOS from X to vssa whose gate sits one replica Vsg
  below vdda; that document names the clamp but not its form. It goes beyond
  the specification (bedrail-apc datasheet, section Beyond the
  specification).
- The lower clamp's gate comes from a replica bias and its drain is on vdda.
  It still leaks more than the 0.12 uA of that document's section Voltage
  plan at the bottom of the working range (bedrail-apc datasheet, section
  What is not met).
- The counter parks the node whenever no burst runs and releases it when
  ``burst_en`` rises (bedrail-apc datasheet, sections Burst timing and Beyond
  the specification). That document's section Sequences released the node a
  fixed time after each burst, which let it float through long gaps.
- One driver pair (D, DB) drives S1, the compensation switch and the DAC's
  data pair, so ``apc_databuf`` has no separate DAC outputs. D and DB overlap
  high rather than cross, and ``pwr_dn`` holds them in power-down.
- The active current counts the counter's ``vddd`` with ``vdda``, because
  the specification's row covers the whole macro; that document's section
  Budgets set the 1.5 mA against ``vdda`` alone and took the counter's
  current from the flow's power report. The supply bench simulates the
  counter's routed netlist on transistors for it, and the counter gates its
  own clocks with three of the kit's gate cells, so that only its two
  synchroniser flops run through a burst's data (20 uA of its 1450 uA at tt,
  the clock's driver included).
  The flow builds no clock tree: each gate drives its flops directly (APC
  counter, section Clock gates).
- The follower's current is held constant by a sink on Y, switched at its
  source and biased from a gate line of its own (section The compensation
  network), and Y carries an 8 pF MIM capacitor (4000 um2). Neither is in
  that document.
- The bias block parks ``ncas`` and ``vload`` on the keeper level with their
  diodes opened, runs its PMOS master at three unit copies, lifts the
  follower gate's hold capacitor at release, and feeds the follower load's
  line from a copy of the upper clamp's replica. Section The bias block
  gives its active current against the 250 uA budget for bias and V_R in
  that document's section Budgets.

The counter in power-down
-------------------------

The counter's clock gates stay open while the node is parked, so you must
stop ``clk`` at its source while ``pwr_dn`` is high; the rules, the shortest ``pwr_dn`` pulse and
the counter's current with the clock running and stopped are in the
bedrail-apc datasheet, sections Power-down and wake-up, Counter, and Beyond
the specification.

Benches
-------

The benches are plain ngspice decks under ``benches/``, sharing the laser and
photodiode model, the switched reference source and the drivers in
``benches/lib/``. The counter runs in the loop benches through XSPICE
``d_cosim`` and Icarus. Measurement code is the Python package ``apc/``, the
model is ``model/``, and their tests are in ``tests/``.

The loop benches keep the trtol of 1 that XSPICE sets for its co-simulation
bridges. The default of 7 saved CPU but moved the loop's settled code (Design
failures, section Benches, Loop benches at the default trtol). The decision
bench has no XSPICE device and runs at the default. On the schematic of
commit 86d5687, at tt, 1 Gb/s and zero densities 0.5 and 0.75, its figure
read -3.74 and -3.21 uA, against -4.10 and -3.70 uA with trtol at 1 (that
commit's sign-off run, and two runs outside CI).
