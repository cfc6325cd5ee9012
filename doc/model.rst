Per-burst model
===============

The model gives X - R at the strobe of any burst, and from it the decision
point and the code after each burst of a loop. It takes a handful of
parameters that short block benches measure on transistors at one corner, so
you can run it at any rate, zero density and burst length in a fraction of a
second. The package is ``model/``, and ``python3 -m model`` runs it from the
command line.

Equations
---------

X integrates the difference of the monitor current Imon and the mirror's
current Im during the ones. Each run of n ones at bit time T adds, with U =
X - R and C the capacitance of X during the ones:

======================= ====================================================
Step                    Change of U
======================= ====================================================
Rising edge of D        C dU = (Imon - Im) tau_rise + q_rise - g_rise U
Rest of the one         C dU = (Imon - Im) (n T - 1 ns)
Falling edge of D       C dU = (Imon - Im) tau_fall + q_fall - g_fall U
Every pattern period    C dU = I_leak x period
======================= ====================================================

U starts from the pedestal that R's sampling leaves at the first bit, and the
leakage acts for one more cycle (4 ns) until the strobe. The edge terms hold
the charge that each edge puts on X (q), the tie to Y while D and DB overlap
(g, which pulls U back toward zero at every edge), and the share of the one's
integration that falls in the edge's half of a 1 ns one (tau). They are
measured at 1 Gb/s and taken to hold at every rate and zero density, which
the agreement over the eight decision cases below tests. X stays between its
two clamps. The decision is 1 when U at the strobe is above the latch's
trip point, and the decision point is the Imon at which it equals the trip
point. U is linear in Imon below the clamps, so the point is exact.

The input-referred noise of one decision is an estimate from ``.noise``,
because ngspice has no periodic noise analysis and its devices are silent in
a transient:

    sigma_I^2 = sigma_mirror^2 + (sigma_V / slope)^2,
    sigma_V^2 = sigma_latch^2 + kT/C_R + kT/C_X

where sigma_mirror is the rms of the mirror's noise current averaged over the
ones (its spectrum weighted by sinc^2 of the on-time, from 1 kHz up), and
sigma_latch is the latch's input pair integrated over its own integration
time.

In the loop the monitor current at a code is the laser current at code 30
plus one LSB a code. A decision of 1 counts down and 0 counts up, and the
code stays within 0 to 63. With a seed, each decision has the noise estimate
added, drawn from that seed.

Parameters
----------

The model bench (``model``, a command bench of ``signoff/apc.toml``) measures
every parameter at its corner, in its own run, on the cells that the
configuration signs off (the comparator core from its extracted layout). The
loop bench runs the same block benches before its loop run, since no bench
shares its results.

============================= ================ ==========================================================
Parameter                     Deck             How it is read
============================= ================ ==========================================================
Reference ``iref`` current    ``dc``           Operating point, node parked, data high
Laser current at code 30, LSB ``dc``           Operating points at codes 29, 30 and 31
Leakage into X                ``dc``           Current that holds X at V_R with S1, reset and sample open
Rest level, clamp levels      ``dc``           X with no monitor current, and with twice the laser current
Trip point                    ``latch``        Nine-strobe search on the latch, 10.5 pF on x, R's MIM on r
C and Im                      ``edges``        Slopes of two 16-bit runs of ones, 36 uA apart
q, g and tau of each edge     ``edges``        Least-squares fit over six isolated ones of each burst
Pedestal                      ``edges``        X - R before the first bit
Mirror noise spectrum         ``noise_mirror`` ``.noise`` of the current that X supplies, S1 closed
Latch noise                   ``noise_latch``  ``.noise`` of the input pair frozen mid-integration
============================= ================ ==========================================================

The decks are in ``benches/model/``. The edges deck runs the whole macro at
code 30, with the monitor current 18 uA above and then 18 uA below the
settled laser current, and reads X - R in the middle of each one and of each
zero between D's own crossings of mid-supply.

You can read each corner's parameters in ``parameters.json`` in the model
bench's run folder, and run the model on them::

    python3 -m model decision build/signoff/apc/spec/model/tt/parameters.json --rate 5e8 --zd 0.75
    python3 -m model loop build/signoff/apc/spec/model/tt/parameters.json --start 20 --bursts 16 --seed 3

A parameter file that is missing or garbled, names another kit or an unknown
corner, or a rate outside 50 Mb/s to 1 Gb/s stops the model with a message.

Agreement with the transistors
------------------------------

The model bench holds the model's decision point at 1 Gb/s and zero density
0.5 against the decision bench's, run in the same command on the same cells
(row ``model_agreement``, within 5 uA). In the sign-off run of commit 0eac36a
(the whole ``.ci/run`` in a clean clone), with the comparator core from its
extracted layout:

======= ============ ============ ========== ============ ============ ============
Corner  Model        Transistors  Difference Model slope  Transistor   Fit residual
                                                          slope
======= ============ ============ ========== ============ ============ ============
tt      -4.94 uA     -4.34 uA     -0.60 uA   1.28 mV/uA   1.26 mV/uA   0.57 fC
ss_cold -4.59 uA     -3.30 uA     -1.29 uA   1.46 mV/uA   1.57 mV/uA   1.17 fC
ff_hot  -2.92 uA     -2.46 uA     -0.46 uA   1.13 mV/uA   1.17 mV/uA   0.47 fC
sf      -5.67 uA     -5.11 uA     -0.56 uA   1.44 mV/uA   1.45 mV/uA   0.43 fC
fs      -4.68 uA     -3.81 uA     -0.87 uA   1.10 mV/uA   1.12 mV/uA   0.41 fC
======= ============ ============ ========== ============ ============ ============

The fit residual is the rms of the edges fit's misfit per half-one. Over all
eight decision cases (500 Mb/s and 1 Gb/s, zero densities 0 to 0.75) the
model stays within 1.41 uA of the decision rows at tt, 1.42 uA at ff_hot,
1.46 uA at sf, 1.69 uA at fs and 2.57 uA at ss_cold, in the same run. The
datasheet lists both side by side.

Part of the gap at ss_cold comes from the trip point. The decision bench
searches the trip point in place, where the lower clamp's 0.34 uA of leakage
moves X - R between the search's strobes, and finds 0.12 mV. The latch deck,
with nothing leaking into x, finds -0.48 mV. The difference, 0.60 mV at a
slope of 1.57 mV/uA, is 0.4 uA of the 1.3 uA (pending list,
``review_trip_search_drift``).

The edge terms show the compensation at work. At tt the rising edge puts
-40.5 fC on X and the falling edge +45.1 fC, so a whole one leaves +4.6 fC,
which is 4.6 uA of decision-point error at 1 Gb/s and zero density 0.5. The
ties at the two edges sum to 0.73 pF, so X - R loses 6.8 % of itself at every
one while D and DB overlap, and the slope over 32 ones is 1.28 mV/uA against
3.0 mV/uA for a plain integrator on 10.8 pF (design review, case N2).

The loop bench scores the loop, with the analog blocks on transistors and the
counter from its RTL in co-simulation, against the model's codes at its corner
(row ``loop_corners``). In the same run both took the codes 27 28 29 30 29 30
29 30 from code 26 at all five corners, a score of 0 LSB.

Records
-------

``make records CORNER=tt`` runs the model bench at the corner, then again on
a copy of the project with the compensation switch taken out (the variant
patch ``tests/variants/no_compensation.patch``, on the core's schematic,
since the patch does not change the drawn layout), and sweeps both models.
It is not part of CI. The figures below are from one run at tt on the
circuits of commit c9aa6f2, outside CI (the later commits change the decision
bench's trip search and documents, which the records do not use). The reference paper is An Automatic Power Control
Circuit Suitable for High-Speed Burst-Mode Optical Transmitters, Section
III.2.

Decision-point error against rate, 64-bit bursts, from the model:

========= ============ ============ =============== ===============
Rate      Compensated  Compensated  Uncompensated   Uncompensated
          zd 0.5       zd 0.75      zd 0.5          zd 0.75
========= ============ ============ =============== ===============
50 Mb/s   -0.19 uA     -0.20 uA     +26.0 uA        +26.0 uA
100 Mb/s  -0.45 uA     -0.44 uA     +57.4 uA        +57.4 uA
170 Mb/s  -0.82 uA     -0.78 uA     +98.8 uA        +98.9 uA
200 Mb/s  -0.97 uA     -0.92 uA     +115.7 uA       +115.8 uA
500 Mb/s  -2.50 uA     -2.31 uA     +261.8 uA       +262.1 uA
1 Gb/s    -4.94 uA     -4.54 uA     +438.8 uA       +439.2 uA
========= ============ ============ =============== ===============

Set beside the paper:

================================================= ================= =============== ==============
Figure                                            Paper,            This model,     This model,
                                                  conventional      uncompensated   compensated
================================================= ================= =============== ==============
Rate above which 100 uA of excess monitor         170 Mb/s          172 Mb/s        none up to
current no longer decides high, zd 0.5                                              1 Gb/s
The same, zd 0.75                                 80 Mb/s           172 Mb/s        none up to
                                                                                    1 Gb/s
Decision-point shift at 500 Mb/s, zd 0.5          up to 300 uA      +262 uA         -2.5 uA
================================================= ================= =============== ==============

The uncompensated comparator fails where the paper's did at zero density
0.5. At 0.75 the model moves the same amount, because it takes a fixed charge
for each edge and both patterns have one rising and one falling edge for
each one. The paper's comparator got worse with the longer zeros, which the
model does not hold. Its edge terms were fitted on 1 ns zeros, where A has
already fallen as far as it goes, and they leave an rms misfit of 42 fC
against 0.57 fC with the compensation, so the uncompensated figures are
rough. On transistors the uncompensated decision bench at tt, 1 Gb/s and
zero density 0.5 found no decision point: X ended on the lower clamp in both
bursts, and its slope was 0.03 mV/uA.

X - R at the strobe against the difference of monitor and reference current
at 500 Mb/s, from the model (the clamps hold X - R between -395 and
+815 mV):

============ ========= ========= ========= =========== =========== ===========
Difference   Comp.     Comp.     Comp.     Uncomp.     Uncomp.     Uncomp.
             zd 0      zd 0.5    zd 0.75   zd 0        zd 0.5      zd 0.75
============ ========= ========= ========= =========== =========== ===========
-200 uA      -395 mV   -395 mV   -368 mV   -395 mV     -395 mV     -395 mV
-100 uA      -395 mV   -241 mV   -182 mV   -395 mV     -395 mV     -395 mV
0            -2 mV     +7 mV     +5 mV     +16 mV      -395 mV     -395 mV
+100 uA      +815 mV   +255 mV   +191 mV   +816 mV     -389 mV     -301 mV
+300 uA      +815 mV   +751 mV   +564 mV   +816 mV     +92 mV      +71 mV
============ ========= ========= ========= =========== =========== ===========

With the compensation X - R crosses zero at a difference of zero at every
zero density, as the paper's Figure 10 shows for its compensated comparator.
Without it the crossing moves to about +260 uA at zero densities 0.5 and
0.75.

The loop over 100 bursts at tt (1 Gb/s, zero density 0.5, 32-bit bursts,
from code 26, seed 1), with the input-referred noise estimate of 0.56 uA rms
added to each decision, reached code 30 at the fourth burst and then took
only codes 29 and 30. With 32-bit bursts the decision point lies 4.5 uA
below code 30's current and 13.4 uA above code 29's, many times the noise.

A planted fault
---------------

The planted fault ``tests/faults/compensation_gate_on_db.patch`` gates the
compensation switch's PMOS with DB, like its NMOS, in the schematic and the
layout alike. The PMOS then ties X to Y through the whole of every one, so X
integrates on its own capacitance and Y's together. On a copy with the fault,
outside CI, the model bench at tt read an effective capacitance of 131 pF
(10.8 pF without the fault), a mirror current of 139 uA against 536 uA, and
edge charges of -3036 and -1022 fC. The model's decision point moved from
-4.1 to -70.3 uA, and the transistors' to -70.9 uA, so the model followed the
fault to within 0.6 uA. In CI the fault is caught by ``core_hold_error`` at
every corner: A sits 72 to 86 mV lower in the zeros than in the ones, where
the NMOS alone holds it (the fault's own runs, outside CI, at all five
corners).
