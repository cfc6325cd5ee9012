APC counter
===========

``apc_ctrl`` sequences the integrating node around each burst and moves the
6-bit DAC code one step after it. It is one SystemVerilog module,
``rtl/apc_ctrl.sv``, on ``vddd`` at the analog supply level, clocked at
250 MHz. Between bursts it holds the node parked, with ``rst_int`` and ``smp``
high. When a burst starts it releases the node, and when the burst ends it
strobes the latch and counts on the latch's decision.

Ports
-----

========== ========= =====================================================
Port       Direction Description
========== ========= =====================================================
clk        input     250 MHz clock; edges of 0.2 ns or less, about 20 fF
rst_n      input     Asynchronous reset, active low; loads ``init``
burst_en   input     High during a burst, preamble included; synchronous
pwr_dn     input     Power-down, asynchronous; two flops synchronise it
dec        input     Latch decision; 1 counts down, 0 counts up
init[5:0]  input     Code after reset; static while ``rst_n`` is low
strobe     output    Latch strobe, one cycle
rst_int    output    Node reset, high while parked
smp        output    Reference sample, high while parked
code[5:0]  output    DAC code, saturating at 0 and 63
========== ========= =====================================================

Burst sequence
--------------

Cycles are counted in rising ``clk`` edges. The release edge is the first edge
that samples ``burst_en`` high once the node has been parked for five cycles.
The first edge that samples it low after the release is the end edge.

===================== ====================================================
Edge                  Action
===================== ====================================================
Release               ``rst_int`` falls
Release + 1           ``smp`` falls
Release + 2           First data bit starts (8 ns after the release edge)
End                   ``strobe`` rises
End + 1               ``strobe`` falls, ``dec`` is registered, the code
                      moves one step, ``rst_int`` and ``smp`` rise
===================== ====================================================

You align the data to the release edge. Raise ``burst_en`` so that the first
edge that samples it high comes 8 ns before the first data bit, and lower it
so that the first edge that samples it low comes after the last bit. The
latch must present ``dec`` by the edge after the strobe.

The node stays parked for at least five cycles after each count. A burst that
raises ``burst_en`` earlier is not cut short: its release waits until the
fifth parked cycle, so its data moves later against the release. With
``burst_en`` low for six samples after the end edge, the next release is not
delayed. The shortest spacing from the last bit of one burst to the first bit
of the next is therefore eight cycles (32 ns).

Power-down and reset
--------------------

While the synchronised ``pwr_dn`` is high, the node is parked, no strobe is
issued and the code is frozen. The code is kept through power-down. A burst
that power-down cuts between its release and its count gives neither strobe
nor count, and it is not released again before ``burst_en`` has been low.
A strobe is only issued when its count is certain, so power-down never leaves
a strobe without its count.

After ``pwr_dn`` falls, two synchroniser edges pass and the node then rests
for five cycles. If ``pwr_dn`` falls between edges 0 and 1, the earliest
release is edge 7, 24 to 28 ns after the fall, and the first data bit comes
8 ns later. A burst whose ``burst_en`` is already high then is released at
edge 7.

Hold ``pwr_dn`` high for at least one clock period plus the synchroniser's
setup time. The analog blocks act on ``pwr_dn`` at once, but a shorter pulse
can fall between two clock edges: the counter then never parks the node and
counts on a burst whose biases were cut.

``rst_n`` low parks the node and loads ``init`` at once, with no clock edge.
After ``rst_n`` rises the counter behaves as after a power-down release, so
the earliest release is the seventh edge. A burst whose ``burst_en`` is still
high at the first edge after ``rst_n`` rises is treated as cut and skipped.

Clock gates
-----------

Three of the kit's clock gates (``sky130_fd_sc_hd__dlclkp_2``) stop the flops
that hold through a burst's data. The two synchroniser flops of ``pwr_dn``
alone run on ``clk`` throughout. Each enable is high whenever a flop that it
clocks would change at the next edge, so the gates change no output; through
a burst's data all three are shut.

================= ====================================== ========================================
Gate              Enable                                 Flops
================= ====================================== ========================================
``sequence_gate`` ``rst_int``, ``smp``, ``strobe``,      ``strobe``, ``rst_int``, ``smp``, the
                  ``burst_en`` low, or the synchronised  rest count and the burst-void flag (7)
                  ``pwr_dn``
``steps_gate``    ``rst_int``                            The precomputed steps ``code_up`` and
                                                         ``code_down`` (12)
``code_gate``     ``strobe``                             The code (6)
================= ====================================== ========================================

In Icarus each gate is a latch open while ``clk`` is low followed by an AND,
as the cell works; the flow takes the cells themselves. The flow builds no
clock tree (``flow/clock_nets.tcl``): the ``clk`` pin drives the two flops and
the three gates, and each gate drives its own flops. A tree would add two
buffer levels on each side of a gate, 0.9 ns of latency at the slow corner,
and break the output budget.

Supply current
--------------

The supply bench runs the flow's routed netlist on the kit's transistor-level
cells beside the analog blocks, with each routed net's capacitance lumped to
ground and the wire resistance left out, and counts its ``vddd`` with
``vdda`` in the macro's supply rows (see the datasheet). The netlist comes
from ``scripts/counter_netlist.py``, which ``make counter`` runs after the
flow. ``flow/power.tcl`` gives the flow's own estimate from Liberty, which
counts every gate open. The kit has no 85 C library, so the leakage is read
from the ff library at 100 C and 1.95 V, which overstates it.

================================== ======== ================================================
Figure                             Result   Conditions
================================== ======== ================================================
``supply.idd_counter_ua``          20.1 uA  Transistors, clock driver included, through a
                                            64-bit burst's data, tt, 1 Gb/s, zero density
                                            0.5, 250 MHz
``supply.idd_cycle_counter_ua``    57.0 uA  Transistors, the same over the whole burst
                                            period, its count included
``supply.idd_parked_counter_ua``   112 uA   Transistors, parked between bursts with the
                                            gates open, same case
``flow.counter_active_ua``         163 uA   Flow's estimate, every gate open, tt, 25 C,
                                            1.80 V, 250 MHz
``flow.counter_leakage_ua``        0.97 uA  Flow's estimate, clock stopped, ff, 100 C,
                                            1.95 V
================================== ======== ================================================

All five come from the sign-off run of commit 0623712 (whole ``make signoff``
in a clean clone). The bench puts the clock's buf_2 on the counted supply,
because the ``clk`` pin drives the gates and the synchroniser directly.

The gates stay open while the node is parked, so the counter's ``vddd``
current does not fall by itself in power-down. You must stop ``clk`` at its
source while ``pwr_dn`` is high; the counter then draws only its leakage, and
it keeps its code. Stop the clock no earlier than two cycles after ``pwr_dn``
rises, so that the synchroniser parks the node first, and restart it before
``pwr_dn`` falls.

Timing
------

``flow/apc_ctrl.sdc`` constrains the counter for the stock OpenROAD flow on
sky130hd at 4 ns, with 100 ps of clock uncertainty and a 5 % derate. The slow
corner is the kit's ss library at 1.60 V and -40 C, the fast corner its ff
library at 1.95 V and -40 C.

===================== ====================================================
Port                  Budget
===================== ====================================================
burst_en              Arrives within 1.6 ns of the edge
dec                   Arrives within 2.75 ns of the edge that raised ``strobe``
strobe                Leaves within 1.9 ns of the edge
other outputs         Settle 1.5 ns before the next edge
rst_n, pwr_dn, init   Reach their flops within one period; no hold check
===================== ====================================================

The strobe, the latch and ``dec`` share one cycle. At the slow corner
``strobe`` reaches its pin 1.78 ns after the edge, so the latch has 0.97 ns
from the strobe at its pin to ``dec`` at the counter's pin; it resolves 1 mV
in 0.95 ns at ss_cold (datasheet, row Latch delay). The timing assumes
``clk`` edges of 0.2 ns. The pin drives the gates directly, so slower edges
cost setup slack at the slow corner: 0.08 ns at 0.3 ns edges, 0.04 ns at
0.4 ns and -0.01 ns at 0.5 ns (the flow's timing of commit 0623712).

Verification
------------

``scripts/logic_bench.py`` compiles and runs the testbench in
``benches/logic/`` with Icarus. The testbench compares every output after
every edge with a reference model written apart from the RTL. It covers
counting in both directions, saturation at 0 and 63, bursts of 32 and 64 bits
at both rates with minimum and random gaps, gaps that are too short, long idle
gaps, ``pwr_dn`` at gap cycles 1, 4 and 7, around the end edge and inside
bursts, ``rst_n`` inside bursts and a random soak of 4000 bursts from a fixed
seed. Its reset test counts every output bit that is unknown before the first
clock edge and for 20 cycles after ``rst_n`` rises, with ``dec`` unknown.

``scripts/flow.sh`` runs the flow into ``build/flow`` and times the routed
design at both corners. A planted fault that leaves power-down out of the
sequencer's enable makes the testbench fail, as does one that swaps the
count's direction. ``benches/ctrl_cosim.sp`` runs the counter in ngspice
through ``benches/lib/ctrl.sp``, the co-simulation wrapper that the loop
benches use, and reads the code after four bursts.

========================== ================== ==========================
Figure                     Result             Run
========================== ================== ==========================
``logic.failures``         0 of 179,607       ``scripts/logic_bench.py``
``logic.unknown_outputs``  0                  ``scripts/logic_bench.py``
``flow.violations``        0                  ``scripts/flow.sh``
``flow.setup_slack_ns``    0.082 (slow)       ``scripts/flow.sh``
``flow.hold_slack_ns``     0.132 (fast)       ``scripts/flow.sh``
Code after four bursts     26, 27, 28, 27, 26 ``ctrl_cosim`` at tt,
                                              ss_cold and ff_hot
========================== ================== ==========================

The first five rows come from the sign-off run of commit 0623712, the last
from ``signoff sim`` of ``ctrl_cosim`` on commit 126bb00, outside CI, whose
RTL is the same. The
flow's own ``make lvs`` is not run, because it fails as installed.
