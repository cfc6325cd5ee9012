bedrail-apc datasheet
=====================

bedrail-apc is a burst-mode automatic power control macro for the upstream
laser driver of a passive-optical-network transmitter, in SKY130 at 1.8 V. At
the end of each burst it decides whether the monitor photodiode current was
above or below a 540 uA reference, and its 6-bit up/down counter moves the
laser's modulation DAC one code of 18 uA. Code 30 balances the reference, so
the loop holds the laser where the monitor current equals the reference.

The decision is made on one integrating node, the monitor photodiode's own
10 pF on ``mon`` (node X). During the ones of a burst a data-gated CMOS switch
S1 connects X to a cascode mirror that sinks the reference, so X integrates
the difference of monitor and reference current. At the end of the burst a
StrongARM latch compares X with the level R that was sampled just after the
node's reset. During zeros and gaps a compensation network carries the
mirror's current instead. It is a switch driven by DB and D, the mirror image
of S1, fed from a biased follower whose gate comes from a replica MOS diode.
The switch node therefore does not move when S1 turns off, and the NMOS and
PMOS injections of S1 cancel. While S1 conducts, a sink on a gate line of its
own draws the same current from the follower, so the follower carries one
current in ones and zeros and its output does not step at the edges; in zeros
and gaps the sink draws nothing. This is how the macro holds its decision
point within 15 uA of the reference, untrimmed, up to 1 Gb/s and a zero
density of 0.75. The electrical characteristics below give the figures.

The macro has two parts. ``apc_analog`` holds the comparator core, the bias
block, the latch, the DAC and the data driver, on ``vdda``. The comparator
core holds S1, the compensation network with its follower load, the node's
reset, sample and clamp devices and the reference mirror; it is drawn and
simulated from its extracted layout. The bias block derives every bias line
from ``iref``: the mirror's cascode gate; the rest level and the gates of the
follower and both clamps, each from a replica; and the follower load's gate
line, a diode of its own. ``apc_ctrl`` is the counter with its burst control,
a SystemVerilog module that goes through the stock OpenROAD flow on
sky130_fd_sc_hd and runs on ``vddd`` at the same voltage, clocked at 250 MHz.
It gates its own clocks, so that through a burst's data only its
synchroniser runs, and its ``vddd`` current counts with ``vdda`` in the supply
rows.
The laser and the monitor photodiode are yours and sit outside the macro.

Block diagram
-------------

::

                     vdda
                      |
        monitor photodiode (off chip, 10 pF)
                      |
    mon = X ----------+---- S1 (D, DB) ----+---- A ---- cascode mirror ---- vssa
      |   |                                |            (540 uA from iref)
      |   |                                +---- compensation switch (DB, D) ---- Y ---- follower (vcb)
      |   |                                                                       |
      |   |                                                                       +---- follower load (vload), in ones
      |   +---- reset (rst_int), sample (smp) ---- R (2 pF)
      |   +---- lower and upper clamps
      |
      +---- apc_latch (X against R, strobe) ---- dec ----> apc_ctrl ----> code[5:0] ----> apc_dac
                                                            |    ^                          |     |
                           strobe, rst_int, smp <-----------+    |                        iout  ioutb
                                                  clk, rst_n, burst_en,                (laser) (dummy)
                                                  pwr_dn, init[5:0]
    data, pwr_dn ----> apc_databuf ----> D, DB ----> S1, compensation switch, DAC data pair

    apc_bias: cascode, follower, clamp and follower-load (vload) biases, rest level V_R, keeper,
              power-down, start-up

Pins
----

``apc_analog``:

==================================== ========= ==================================================
Pin                                  Direction Description
==================================== ========= ==================================================
``vdda``, ``vssa``                   supply    1.62 to 1.98 V
``iref``                             input     540 uA reference, sunk; pulled to ``vssa`` in
                                               power-down
``mon``                              analog    Monitor photodiode anode, the integrating node X
``data``                             input     NRZ data, 500 Mb/s or 1 Gb/s, CMOS levels;
                                               ignored in power-down
``iout``, ``ioutb``                  output    DAC current to the laser and to its dummy load,
                                               at 0.9 V or above
``code5`` to ``code0``               input     DAC code, from the counter's ``code[5:0]``
``strobe``, ``rst_int``, ``smp``     input     Latch strobe, node reset and reference sample,
                                               from the counter
``pwr_dn``                           input     Power-down: every bias off, D low and DB high
                                               whatever ``data`` does
``dec``                              output    Decision, 1 when the monitor current was above
                                               the reference; to the counter's ``dec``
==================================== ========= ==================================================

``apc_ctrl``, on ``vddd``:

============================ ========= ==================================================
Port                         Direction Description
============================ ========= ==================================================
``clk``                      input     250 MHz clock; edges of 0.2 ns or less,
                                       about 20 fF
``rst_n``                    input     Asynchronous reset, active low; loads ``init``
``burst_en``                 input     High during a burst, preamble included;
                                       synchronous to ``clk``
``pwr_dn``                   input     Power-down, asynchronous; two flops synchronise it
``dec``                      input     Latch decision; 1 counts down, 0 counts up
``init[5:0]``                input     Code after reset; static while ``rst_n`` is low
``strobe``                   output    Latch strobe, one cycle
``rst_int``                  output    Node reset, high while parked
``smp``                      output    Reference sample, high while parked
``code[5:0]``                output    DAC code, saturating at 0 and 63
============================ ========= ==================================================

You drive ``pwr_dn`` of both parts and of your reference generator from one
net, because the reference must stop with the biases. The digital inputs of
``apc_analog`` expect the edges and source impedance of a buf_2 from the
standard cells, which is what drives the counter's outputs after the flow, and
``dec`` is specified with one standard-cell input (inv_1) as its load. The
latch buffers ``strobe`` itself.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 8 8 8 40

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Notes
   * - Supply, ``vdda`` and ``vddd``
     - 1.62
     - 1.80
     - 1.98
     - V
     - ``vddd`` at the same voltage as ``vdda``
   * - Temperature
     - -40
     - 27
     - 85
     - C
     -
   * - Reference current into ``iref``
     -
     - 540
     -
     - uA
     - Sunk from a PMOS current source on the supply, which stops about 0.2 V
       below ``vdda``, and switched off with ``pwr_dn``. The decision point is
       referred to the current that actually flows into the pin.
   * - Data rate
     -
     -
     - 1000
     - Mb/s
     - NRZ at CMOS levels. The rows are judged on transistors at 500 Mb/s and
       1 Gb/s; lower rates are covered by the model alone.
   * - Zero density
     - 0
     -
     - 0.75
     -
     - Fraction of zeros in a burst. The rows use the pattern with the most
       falling edges for each density (all ones, 1110, 10, 1000), each burst
       starting with a one.
   * - Burst length
     - 32
     -
     - 64
     - bits
     - The decision rows and the loop at typical use 64-bit bursts, the loop
       at every corner 32-bit bursts.
   * - Gap from the last bit of a burst to the first bit of the next
     - 32
     -
     -
     - ns
     - Eight clock cycles; a shorter gap delays the next release (section
       Burst timing).
   * - Counter clock
     -
     - 250
     -
     - MHz
     -
   * - Monitor photodiode capacitance on ``mon``
     -
     - 10
     -
     - pF
     - Anode on ``mon``, cathode on a supply at the level of ``vdda``. The
       macro adds about 0.5 pF.
   * - Monitor current at balance
     -
     - 540
     -
     - uA
     - The loop is specified with a monitor current equal to the DAC's
       ``iout`` current, so code 30 balances.
   * - Voltage on ``iout`` and ``ioutb``
     - 0.9
     -
     -
     - V
     - ``iout`` to the laser, ``ioutb`` to a dummy load at the same level. The
       benches return both to 1.2 V.
   * - DAC current into ``iout``
     - 0
     - 540
     - 1134
     - uA
     - Codes 0 to 63 at 18 uA a code, on ones; on zeros the current goes to
       ``ioutb``. Typical is code 30.
   * - Load on ``dec``
     -
     -
     -
     -
     - One standard-cell input, the counter's ``dec``

Burst timing
------------

The counter runs every burst through the same sequence. Between bursts it
holds the node parked, with ``rst_int`` and ``smp`` high, so X and R sit at the
rest level V_R. When ``burst_en`` is sampled high it releases the node, and
when it is sampled low again it strobes the latch and counts on the decision.
Edges are rising ``clk`` edges, 4 ns apart.

================ ============== =======================================================
Step             Edge           Action
================ ============== =======================================================
Release          Release        ``rst_int`` falls; X starts from V_R
Sample           Release + 1    ``smp`` falls; R holds the level of X
First bit        Release + 2    The first data bit starts, 8 ns after the release edge
Strobe           End            ``strobe`` rises; the latch compares X with R
Count            End + 1        ``strobe`` falls, ``dec`` is registered and the code
                                moves one step (down on 1, up on 0)
Park             End + 1        ``rst_int`` and ``smp`` rise; the node stays parked for
                                at least five cycles
================ ============== =======================================================

The release edge is the first edge that samples ``burst_en`` high once the
node has been parked for five cycles, and the end edge the first that samples
it low after the release. You align the data to the release edge. Raise
``burst_en`` so that the first edge that samples it high comes 8 ns before the
first data bit, and lower it so that the first edge that samples it low comes
after the last bit. A burst that raises ``burst_en`` before the fifth parked
cycle is not cut short, but its release waits, so its data moves later
against the release. The shortest spacing from the last bit of one burst to
the first bit of the next is therefore eight cycles (32 ns).

The counter's ports have these budgets within the 4 ns cycle, with 100 ps of
clock uncertainty and a 5 % derate:

================================ =========================================================
Port                             Budget
================================ =========================================================
``burst_en``                     Arrives within 1.6 ns of the edge
``dec``                          Arrives within 2.75 ns of the edge that raised ``strobe``
``strobe``                       Leaves within 1.9 ns of the edge
Other outputs                    Settle 1.5 ns before the next edge
``rst_n``, ``pwr_dn``, ``init``  Reach their flops within one period; no hold check
================================ =========================================================

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

``pwr_dn`` acts on the analog blocks at once. It cuts every bias, holds D low
and DB high whatever ``data`` does, and pulls ``iref`` to ``vssa``. A keeper
holds X and R near V_R while the biases are off, and the mirror's cascode
gate and the follower load's gate line are parked on the keeper's level. The
counter sees ``pwr_dn`` after two synchroniser edges, then parks the node,
issues no strobe and keeps its code.

=============================== ===============================================
Event                           Timing
=============================== ===============================================
``pwr_dn`` pulse                At least one clock period plus the
                                synchroniser's setup time
Clock stop                      No earlier than two cycles after ``pwr_dn``
                                rises
Clock restart                   Before ``pwr_dn`` falls
Earliest release after the fall Edge 7, 24 to 28 ns after ``pwr_dn`` falls
                                (two synchroniser edges, five parked cycles)
First data bit                  8 ns after that release
=============================== ===============================================

A shorter ``pwr_dn`` pulse can fall between two clock edges. The analog
blocks then lose their biases, but the counter never parks the node and counts
on the disturbed burst. A burst that power-down cuts between its release and
its count gives neither strobe nor count, and it is not released again before
``burst_en`` has been low. ``rst_n`` low parks the node and loads ``init`` at
once, and after ``rst_n`` rises the counter behaves as after a power-down
release.

The wake-up rows use the earliest sequence: ``rst_int`` falls 24 ns, ``smp``
28 ns and the first bit 32 ns after ``pwr_dn`` falls. Every bias node must
settle before ``rst_int`` falls, because R samples the node then, and the
project holds the biases to 2 mV by that time.

Electrical characteristics
--------------------------

Each table gives its figures at the five corners of the specification: tt
(typical, 27 C, 1.80 V), ss_cold (slow, -40 C, 1.62 V), ff_hot (fast, 85 C,
1.98 V), sf (fast NMOS, slow PMOS) and fs (the reverse), both at 27 C and
1.80 V. Typ is the figure at tt, and Min and Max are the least and the
greatest over the corners of the row. The model column holds the per-burst
model's figure, the schematic column the transistor figure with every block
simulated from its schematic, and the extracted column the transistor figure
with the comparator core simulated from its extracted layout and the other
blocks from their schematics. A dash marks a figure that its column's source
does not give. Limits are the specification's, or the project's own where
the specification sets none. The tables are written by
``scripts/datasheet_tables.py`` from the runs that each names.

.. include:: datasheet_figures.rst

Counter
~~~~~~~

From the sign-off run of commit 0623712 (the ``flow``, ``logic`` and
``supply`` benches). The counter's current sits on ``vddd``. The supply bench
simulates the flow's routed netlist on the kit's transistor-level cells,
with each routed net's capacitance lumped to ground, beside the analog blocks
through one burst; its ``vddd``, with the buf_2 that drives its clock pin,
counts in the supply rows above. The flow's
own estimate from the standard cells' Liberty files counts every clock gate
open. The kit has no 85 C library, so the leakage is read at 100 C and
1.95 V, which overstates it. Its logic is checked by a self-checking
testbench in Icarus against a reference model written apart from the RTL,
and its timing at the flow's slow corner (ss, 1.60 V, -40 C) and fast corner
(ff, 1.95 V, -40 C).

=============================================== ================================= ======== ========
Figure                                          Conditions                        Limit    Result
=============================================== ================================= ======== ========
Counter current through a burst's data          transistors, tt, 250 MHz, 1 Gb/s, –        20.1 uA
                                                zero density 0.5
Counter current over a burst period             the same, count included          –        57.0 uA
Counter current parked between bursts           transistors, tt, 250 MHz, gates   –        112 uA
                                                open
Counter current, flow's estimate                tt, 25 C, 1.80 V, 250 MHz, every  –        163 uA
                                                gate open, inputs quiet
Counter current, clock stopped                  ff, 100 C, 1.95 V, flow's         –        0.97 uA
                                                estimate
Testbench failures                              Icarus                            0        0
Unknown outputs after reset                     Icarus, ``dec`` unknown           0        0
Routing and DRC violations                      after the stock flow              0        0
Setup slack                                     slow and fast corners, 5 % derate 0 ns min 0.082 ns
Hold slack                                      slow and fast corners, 5 % derate 0 ns min 0.132 ns
=============================================== ================================= ======== ========

Beyond the specification
------------------------

The specification names one clamp on X, an LVT diode that holds it above the
mirror's compliance. The macro adds an upper clamp, a PMOS whose gate sits one
replica source-gate voltage below ``vdda``, so that X stays below ``vdda``
when the DAC runs at code 63 and the monitor current far exceeds the
reference. It is held to 0.12 uA of leakage out of X at V_R + 250 mV, the same
bound as the lower clamp.

The node is parked whenever no burst runs. The counter holds ``rst_int`` and
``smp`` high from the count until the next release, so X and R are tied to
the rest level through any gap, however long, rather than being released a
fixed time after each burst. The first burst after a park of 125 us decides
as in steady state (Decision after a long gap). In power-down the keeper
holds X and R near V_R with the biases off.

The counter keeps its code through power-down, issues no strobe while the
synchronised ``pwr_dn`` is high and never leaves a strobe without its count.
Its clock gates stay open while the node is parked, so its ``vddd`` current
does not fall by itself in power-down. You must stop ``clk`` at its source while ``pwr_dn`` is
high, no earlier than two cycles after ``pwr_dn`` rises and restarted before
it falls. The counter then draws only its leakage.

What is not met
---------------

The items below stand on the pending list, ``signoff/pending``. Figures are
from the sign-off run of commit 0eac36a, with the comparator
core simulated from its extracted layout, unless another run is named.

- The lower clamp leaks 0.33 uA into X at rest and 440 uA at V_R - 250 mV,
  both at ss_cold, against 0.12 uA. With no monitor current the clamp carries
  the reference, and the mirror then runs 19.8 mV out of saturation at
  ff_hot, as it does at code 0 under overload. These follow from one cause,
  the clamp's level against the mirror's margin over the corners, and three
  attempts are recorded.
- In power-down the keeper's level sits 26.2 mV from V_R at ss_cold, against
  the project's 20 mV, after three recorded attempts.
- Run at the crossings of the specification's ranges on this design (document
  Corner crossings), the biases take 25.1 ns to settle at ss, 1.98 V and
  -40 C (limit 24 ns), with the follower load's line ``vload`` last, and the
  upper clamp passes 0.43 uA at ff, 85 C and 1.62 V (limit 0.12 uA).
- At each one the follower load's source falls onto vssa and pulls its gate
  line down, so at mid-bit of an isolated one the load carries 0.82 to 0.85
  of the mirror's current and Y rises 14 to 20 mV (Design review, section
  Drawn core, case R1). The decision rows hold.
- The follower's load passes from the compensation switch to the sink as the
  compensation PMOS lets go, after S1 has begun to take A's current, not
  before: strict make-before-break cost about 100 uA of ``vdda`` current.
- At release ``ncas`` falls to 0.55 to 0.61 V before the bias block's master
  conducts, and X dips 5 to 68 mV below its final level. The first burst
  after wake-up then decides -8.86 uA from the reference at sf, within its
  row but 3.8 uA from the same corner's steady-state -5.11 uA (Design review,
  section Changed plan, case N1).
- While D and DB overlap, X is tied to Y, which cuts the decision slope at
  tt, 1 Gb/s, zero density 0.5 to 1.26 mV/uA, 42 % of the ideal
  integrator's 2.97 mV/uA. Every voltage error at the strobe therefore counts
  about 2.4 times more in current (Design review, section Changed plan, case
  N2).
- The switch node A dips up to 45.4 mV below its level in the ones at ff_hot,
  against the project's 50 mV, as S1's NMOS lets go of A a gate delay before
  its PMOS does; it rose about 40 mV for 100 ps at each edge at sf in an
  earlier run (Design review, section Changed plan, case N5), which no row
  reads and which was not measured again. A's dip and the biases' settling
  (23.7 ns against 24 at sf) stand under the 20 % margin asked for.
- At ss_cold the lower clamp's rest current and the latch's kickback move
  X - R between the strobes of the trip search, so the decision figures there
  carry about 0.5 uA from the search (sign-off run of commit 26e456a), and
  the model, whose latch deck has no leakage, sits
  1.29 uA from the transistors there.
- The power-down row counts ``vdda`` alone, 3.33 uA at ff_hot. The
  counter's leakage with its clock stopped is the flow's Liberty estimate,
  0.97 uA at ff, 100 C and 1.95 V (sign-off run of commit 0623712), not a
  transistor run; with its clock left running it draws about 112 uA
  (Design review, section Counter clock gates, case G14).

Plots
-----

``make plots`` simulates the wake-up waveforms at tt and draws every plot
whose input exists. The decision and loop-noise plots come from the model's
records at tt (``make records``, run on the circuits of commit c9aa6f2, which
commit 0eac36a keeps), the corner plot from the loop bench of the sign-off
run of commit 0eac36a, and the wake-up plot from its own bench on the
extracted core of commit 0eac36a. Each plot names
its source along its bottom edge.

Decision-point error against data rate, compensated (solid) and without the
compensation switch (dashed), with the specification's band shaded:

.. image:: plot_decision_rate.png

X - R at the strobe against the difference of monitor and reference current at
500 Mb/s, for both designs:

.. image:: plot_difference.png

The code after each of bursts 1 to 8 at every corner, from the loop bench
(markers: analog blocks on transistors, counter from its RTL) and from the
model (lines):

.. image:: plot_loop_corners.png

The model's code over 100 bursts with its input-referred noise, an estimate
from .noise:

.. image:: plot_loop_noise.png

Wake-up at tt: the ``iref`` pin current and the DAC's total output current
against their final values, and X, R and ``ncas``, from the ``pwr_dn``
release:

.. image:: plot_wakeup.png

The comparator core as drawn by ``layout/apc_core.tcl``,
201.6 by 159.9 um, drawn from its GDS by
``layout/plot.py``:

.. image:: apc_core_layout.png
