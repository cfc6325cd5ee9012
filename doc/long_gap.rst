Decision after a long gap
=========================

Between bursts the counter holds ``rst_int`` and ``smp`` high, so X and R stay
parked on Y however long the gap. ``make long-gap`` checks that the first
burst after a long park decides as in steady state: it builds a deck from the
decision bench in which the node is parked for 125 us before each burst, with
a 20 ns largest time step through the parks and time points every 50 ps
through the trip search and the bursts, and interpolates the decision point as
the decision bench does. It is too long for CI (about 3 CPU-minutes a case).

You run it as::

    make long-gap CORNER=ss_cold

Results at 1 Gb/s and zero density 0.5, on the schematic of commit 2581063,
beside the steady-state figure of the decision bench for the same schematic
in the sign-off run of commit 86d5687:

======= ===================== ======================
Corner  After 125 us parked   Steady state
======= ===================== ======================
tt      -5.48 uA              -3.74 uA
ss_cold -4.92 uA              -3.28 uA
======= ===================== ======================

Both decide well within the specification's 15 uA. The long-gap deck steps
more finely than the decision bench, so part of the 1.5 uA difference is the
simulator's and part the park's; the two were not separated.
