Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and a second review of the plan added four cases (C1 to C4). The first whole
circuit was reviewed from its waveforms (cases L1 to L10), and the changes
that followed were reviewed once more by a reviewer who had only the
specification and the changed plan (cases N1 to N6). Each row gives the
failing case, its severity, the fix and the test or run that covers it, with
that run's result. The results of the sections Plan, First whole circuit and
Changed plan are from the sign-off run of commit 21348fb, before the follower
load moved to a gate line of its own, except cases N1, N3 and N5, which that
change touched and which carry the figures of the section Drawn core's run.
That run is the sign-off run of commit 0eac36a, the whole
``.ci/run`` in a clean clone on this machine. In both runs the comparator
core is simulated from its extracted layout and every other block from its
schematic; ``apc`` ended SIGNOFF OPEN with only the rows on the pending list
failing, ``core`` ended SIGNOFF PASS, and every planted fault was caught.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R1
     - At 1.62 V, slow and cold, the standard thresholds leave no level at
       which both halves of S1 conduct; LVT devices with body effect leave a
       0.2 V window, and one fixed sizing leaves 4 to 5 fC per edge at the
       extreme corners.
     - Blocks decision_error
     - S1, reset and sample switches in LVT devices. The rest level comes from
       a divider of an LVT NMOS and an LVT PMOS diode that tracks the switch's
       balance point, and S1's PMOS has its n-well on X so that body effect
       does not shut it.
     - ``core_dc`` at every corner (both overdrives at V_R); ``decision`` at
       every corner
     - Overdrives 172 mV (NMOS) and 126 mV (PMOS) at ss_cold, the worst
       corner; decision-point error within -4.49 to +0.95 uA at every corner,
       rate and zero density, the worst at ss_cold, 1 Gb/s and zero density
       0.75
   * - R2
     - A MOS diode and a DB-gated device from 1.62 V cannot carry 540 uA and
       hold A at slow and cold; A sags in each zero and charge is shared at
       turn-on.
     - Blocks decision_error
     - The compensation path is the mirror image of S1 (a DB-gated switch from
       Y to A) fed by a wide LVT follower whose gate is set by a replica MOS
       diode, body on source. A is held at one level whichever switch
       conducts.
     - ``core_dc`` (hold error of A at every corner)
     - Hold error of A 0.53 mV at worst (ff_hot)
   * - R3
     - ``loop_corners`` scored at a tie: a transistor loop dithering 30 and 31
       and a model dithering 29 and 30 are 2 LSB apart while both are right.
     - Wrong figure
     - The score is the distance from each code of bursts 6 to 8 to the
       nearest code that the model takes in bursts 5 to 8.
     - ``tests/test_loop.py`` (scoring on known sequences, both orders);
       ``loop`` at every corner (row ``loop_corners``)
     - The scoring test passes. The ``loop`` bench scores the transistor loop
       against the model's codes at every corner, 0 LSB at all five, with
       model and transistors both at 27 28 29 30 29 30 29 30
   * - R4
     - Nothing resets X or samples R after power-down release or reset, and X
       drifts while the biases are off.
     - Blocks wakeup_decision
     - ``rst_int`` and ``smp`` are high in power-down, in reset and whenever
       no burst runs; a keeper parks X and R; the release waits five parked
       cycles after a synchronised ``pwr_dn`` release.
     - ``logic`` bench (``pwr_dn`` at gap cycles 1, 4 and 7 and mid-burst);
       ``wakeup`` at every corner
     - The logic bench reports 0 failures in 179607 checks. After wake-up the
       mirror current is within 2 % in 15.6 to 16.7 ns (ss_cold the slowest),
       and the first burst decides -11.46 uA (sf) to -2.47 uA. The first
       wake-up run at sf took its operating point from ngspice's transient
       fallback, which the sign-off notes
   * - R5
     - With ``iref`` released in power-down the bench's 540 uA source has
       nowhere to go.
     - Wrong figure
     - The bench's reference is switched off by ``pwr_dn``; the macro pulls
       ``iref`` to vssa.
     - ``powerdown`` prints ``iref_pin_mv`` beside ``idd_ua``
     - 3.33 uA at ff_hot with data toggling at 1 Gb/s; ``iref`` pin under 1 uV
       at every corner
   * - R6
     - Nothing limits X upward at code 63, so X passes vdda.
     - Breaks the voltage rule
     - An upper clamp, a PMOS from X to vssa whose gate is one replica Vsg
       below vdda, sinks the excess once X nears vdda.
     - ``overload`` (codes 63 and 0, all ones, 500 Mb/s)
     - Highest X 6.2 mV under vdda at ss_cold; lowest X 525 mV at sf. At
       ff_hot the mirror is 28.6 mV short of saturation under the lower clamp
       at code 0 (pending)
   * - R7
     - At 500 Mb/s and zero density 0 the gain is 12.2 mV/uA, so a wide
       straddle drives X into a clamp and biases the interpolation.
     - Wrong figure
     - The straddle is the code-30 current plus and minus 6 uA, moved onto the
       point when it falls outside; the working range is V_R +/- 250 mV.
     - ``decision`` prints ``x_swing_mv`` (row ``decision_x_swing``);
       ``core_dc`` reads the clamps across the range
     - Largest swing of X 151 mV (ff_hot, 500 Mb/s, zero density 0), against
       the 250 mV working range
   * - R8
     - An LVT clamp tied to vdda cannot carry 540 uA before the mirror's
       compliance and leak under 0.12 uA at rest.
     - Blocks decision_error
     - The clamp's gate comes from a replica of the clamp on a level set above
       the mirror's compliance; its drain is on vdda.
     - ``core_dc`` (clamp current at rest and at V_R - 250 mV)
     - Not met. The clamp passes 0.33 uA at rest and 439 uA at V_R - 250 mV
       at ss_cold; three attempts are recorded in ``signoff/pending`` (case
       L3)
   * - R9
     - The data driver was budgeted at 400 uA, but the gate loads need 0.6 to
       0.9 mA at 1 Gb/s.
     - Minor
     - S1 sized first; one driver pair drives S1, the compensation switch and
       the DAC pair.
     - ``supply`` at typical
     - 1788 uA at tt for the whole macro (``supply``), against 1500 uA and
       on the pending list as ``active_current``; the bench prints no figure
       for the driver alone
   * - C1
     - Reset ended 32 ns after each burst, so X and R floated through long
       gaps and the decision point drifted with leakage.
     - Blocks decision_error in service
     - The counter holds ``rst_int`` and ``smp`` high whenever no burst runs
       and releases the node on ``burst_en``, two cycles before the first bit.
     - ``logic`` bench (long idle gaps, too-short gaps)
     - The logic bench reports 0 failures over idle gaps of up to 5000 cycles
       and over too-short gaps. ``make long-gap``, which is not in CI, decided
       -5.48 uA at tt and -4.92 uA at ss_cold after 125 us parked, on the
       schematic of commit 2581063, against -3.74 and -3.28 uA in steady state
       in the sign-off run of commit 86d5687 (record Decision after a long
       gap)
   * - C2
     - S1 conducts for a shorter time than the DAC pulse at slow and cold,
       which alone exceeds the limit.
     - Blocks decision_error
     - S1 and the compensation switch form a pair that hands the mirror's
       current over when D and DB change, and the DAC pair is driven by the
       same D and DB nodes, so both hand over at one instant. D and DB overlap
       high, so that neither pair's common node dips.
     - ``decision`` at every corner
     - S1 against the DAC pulse within 3.38 ps at sf, and D and DB cross at
       least 719 mV above mid-supply (ss_cold), in ``databuf_edges``; the
       decision rows hold at every corner
   * - C3
     - The decision figure is read from the node voltage at the strobe, so
       latch kickback and offset escape it.
     - Wrong figure
     - ``decision`` finds the latch's own trip voltage in every run by a
       search of nine strobes, with the real capacitances on X and R, and
       interpolates the straddling pair to it.
     - ``decision`` at every corner and in every mismatch sample
     - Trip voltages 0.43 to 0.91 mV at the corners and -20.6 to +10.2 mV in
       the mismatch samples; the post script rejects a search that decides all
       one way or whose final bracket contradicts itself
   * - C4
     - Rows that must hold after extraction sit in a configuration that
       judges schematics.
     - Wrong figure
     - The comparator core is drawn by ``layout/apc_core.tcl`` and is one
       leaf cell with its layout in ``signoff/apc.toml``, so every bench
       there simulates its extracted netlist at every corner and in every
       mismatch sample. ``signoff/core.toml`` (kind analog) checks its DRC,
       LVS and extraction and runs ``core_decision_error`` on it.
     - Both configurations in the sign-off run
     - Closed. DRC is clean, LVS matches 29 devices and 14 ports, and
       ``core_decision_error`` reads -4.92 uA at worst (ss_cold, 1 Gb/s and
       zero density 0.75); every ``apc`` bench that holds the core simulates
       its extracted netlist

First whole circuit
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - L1
     - At ss_cold the cascode bias and the follower's gate took 30 and 60 ns
       to rise through 18 uA branches; M1's diode loop stayed open until the
       cascode bias was up, ``iref`` rose to 2 V, and R was sampled while Y, A
       and the follower's gate still moved.
     - Blocks wakeup_time and wakeup_decision
     - ``ncas`` is parked on the keeper level with its diode opened at the
       foot, so the input cascode conducts at release; the PMOS master runs at
       three unit copies; the follower gate's hold capacitor returns to a node
       lifted to vdda at release.
     - ``startup`` (own row ``startup_settle``) and ``wakeup`` at every corner
     - Every bias node within 2 mV in 22.1 to 23.8 ns (fs the slowest,
       against 24 ns); mirror current within 2 % in 15.6 to 16.7 ns (ss_cold);
       first burst -11.46 uA (sf) to -2.47 uA
   * - L2
     - Neither switch conducted at the D/DB crossing, so A dipped 120 to
       200 mV at every 1 Gb/s edge, and the follower's current stepped from
       594 to 54 uA, so Y moved 160 mV.
     - Threatens decision_error once drawn
     - D and DB overlap high, and each switch's PMOS gate comes from a local
       inverter on its NMOS gate line, so the hand-over is make-before-break
       for S1, the compensation switch and the DAC pair. A follower load draws
       the mirror's current from Y while S1 conducts; an 8 pF capacitor on Y
       takes the edge charge.
     - ``decision`` at every corner, own rows ``decision_hold_transient``,
       ``decision_dip``, ``decision_cascode_margin``; ``dac_edges`` (own row
       ``dac_sum_dip``)
     - A's dip 17.8 to 48.6 mV, the deepest at ff_hot, 1 Gb/s and zero
       density 0.5, against 50 mV; A in zeros against ones -3.3 to +0.6 mV
       (ff_hot); cascode margin at least 373 mV (fs); the DAC pair's common
       node dips 74.6 mV at most (sf), against 100 mV
   * - L3
     - At ss_cold the mirror's margin and the lower clamp's leakage rows cannot
       both hold with the clamp level where it is.
     - Blocks two own rows
     - Three attempts on the cascode bias and the clamp level are recorded in
       ``signoff/pending``; the upper clamp's diode was resized and now holds
       its row.
     - ``core_dc``, ``overload`` at every corner
     - Upper clamp 0.117 uA at sf, met. The lower clamp's rows and the
       clamped mirror margin (-28.6 mV at ff_hot) stay pending
   * - L4
     - The bench's reference was a behavioural source on 3.3 V, so ``iref``
       could rise above vdda at wake-up.
     - Wrong figure
     - The bench's reference is a PMOS mirror on its own supply at vdda's
       level, switched off by ``pwr_dn``. It delivers 507 to 562 uA over the
       corners, as a plain on-chip mirror would; every figure is referred to
       the measured pin current.
     - ``wakeup``, ``startup``, ``powerdown``
     - As L1; the reference delivers 507 to 562 uA over the corners
   * - L5
     - CI took 171 CPU-minutes, about 90 minutes on two cores.
     - Blocks landing later
     - Mirror legs and DAC bits as multi-finger devices (80 devices in place of
       330), shorter decision windows, in-run moves of the straddle, a 200 ps
       largest step, and power-down read from a settled state. Then the
       benches' pins driven by one kit buf_2 each, static pins held through a
       resistor, no XSPICE bridge outside the loop benches, KLU in the
       transient decks, a wider straddle (12 uA either side), coarser largest
       steps in the latch and DAC edge benches.
     - CI's wall and CPU time
     - Whole ``.ci/run`` in a clean clone on 8 cores: 24.5 min and 183
       CPU-minutes at commit 86d5687; 17.0 min and 120 CPU-minutes at commit
       26e456a; 14.7 min and 106 CPU-minutes at commit 39591cc; 11.4 min and
       80 CPU-minutes at commit c4b1fbe, whose loop benches are about 5
       CPU-minutes cheaper than 39591cc's. The same single decision run took
       33 to 55 s at different hours of one day on this machine, and the
       decision runs averaged 34 s in the run of 39591cc against 27 s in that
       of c4b1fbe with the same deck, so these figures carry about 25 %.
       With the per-burst model in: 15.2 min and 103 CPU-minutes of user
       time at commit 4fa2aea, 16.5 min and 110 CPU-minutes at commit cd5b1c2,
       13.6 min and 89 CPU-minutes at commit 21348fb, and 17.6 min and 119
       CPU-minutes at commit baa718a, on the same benches (the last two write
       the extracted core in a sorted order and gave identical figures). Three
       of the four are over the aim of 100 CPU-minutes; the machine's speed
       moves the same work by a third. The whole ``.ci/run`` of commit 786d5f3,
       run alone, took 11.0 min and 57.6 CPU-minutes, under the aim, and
       ``ci_time`` is off the pending list. By the run folders' file times
       the model bench takes about 4 CPU-minutes and the loop bench's own
       model measurement about 2 more.
   * - L6
     - Benches read ``@m`` probes inside the core, which extraction renumbers.
     - Crash once drawn
     - ``decision``, ``wakeup`` and ``startup`` read nets and bench-side
       currents; the decision bench reads the cascode's saturation voltage
       from a bench-side replica on the same nets. ``core_dc``'s clamp
       currents are the forcing source's current. The mirror's margins in
       ``core_dc`` and ``overload`` come from bench replicas on the core's
       nets, and ``core_dc`` reads S1's thresholds from S1's own devices,
       which the core's extraction names after the schematic's. The decks'
       headers say so.
     - Decks' header comments; ``core_dc`` and ``overload`` at every corner
     - Done. ``core_dc`` and ``overload`` run on the extracted core without
       ``--schematic`` and print every figure at all five corners
   * - L7
     - ``make loop`` started six loops, one of which hung, and printed bits as
       voltages.
     - Main job broken
     - ``scripts/loop.py`` checks the case, runs one loop and prints each
       burst's code as it comes.
     - ``make loop`` on a fresh clone; ``tests/test_make_loop.py`` in CI
     - One loop with its codes printed as they come and exit 0 on this
       machine during the change, before the final follower load; the CI test
       passes. At commit 4fa2aea the loop target did not build the drawn core
       that it simulates, so a fresh clone needed ``make layout`` first; from
       commit 90e5264 the target builds it, and a CI test checks that
   * - L8
     - Nothing held D and DB in power-down, and the counter clocks every flop
       on every cycle.
     - Wrong scope for powerdown_current
     - ``pwr_dn`` gates the data driver's input. The counter's clock must be
       stopped at its source in power-down; the flow's power report gives its
       current.
     - ``powerdown`` with data toggling at 1 Gb/s (own rows
       ``powerdown_d_parked``, ``powerdown_db_parked``); ``flow``
     - 3.33 uA at ff_hot with data toggling at 1 Gb/s; D stays within
       0.08 mV of vssa and DB within 0.001 mV of vdda (ff_hot); counter
       299 uA with the clock running at typical and 0.94 uA of leakage
       (``flow``)
   * - L9
     - The wake-up figure was referred to a laser current read before
       power-down, the park lasted 100 ns, and the keeper divider was 1:2
       against the active 4:3.
     - Wrong figure
     - Each wake-up run starts from the settled power-down state and refers
       the flip point to the ``iref`` pin current and to that burst's own
       monitor amplitude. The keeper copies the active divider in kind.
     - ``wakeup``; ``startup`` (own row ``startup_keeper_offset``)
     - First burst -11.46 uA (sf) to -2.47 uA; keeper -13.8 to +26.3 mV from
       V_R, pending at ss_cold
   * - L10
     - The mirror's source drop is not extracted.
     - Threatens decision_error after layout
     - Every source strip of the mirror array carries one finger of M1 and
       one of M2, and drops to a 4.2 um bus fed at the array's centroid by
       its own feed to the ``vssa`` pin; the other returns reach the pin on
       their own trunk. The layout script computes the drop from the drawn
       geometry at typical sheet resistance.
     - ``make layout`` (``build/layout/source_drop.txt``), which CI runs
       before the sign-off
     - Unshared drop 0.000 mV; largest shared drop 0.40 mV, in the layout
       script's report in the sign-off run's log

Changed plan
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - N1
     - At release ``ncas`` falls to about 0.55 to 0.66 V before the PMOS
       master conducts, so the input cascode shuts, ``iref`` overshoots and M2
       sinks up to 1.6 mA for about 2 ns, which drags Y, X and R down by 83 to
       117 mV. X is then still a few mV from its final level when ``rst_int``
       falls. The first burst decides 1.8 to 8.5 uA away from a burst released
       200 ns later (reviewer's run on the bias before its current was cut).
     - Wrong figure for wakeup_decision; the row still holds
     - Not fixed. The next step is to hold the diode's foot open until the
       master conducts, or to bias the input cascode from the input itself;
       ``startup`` should also print the lowest ``ncas`` and X and Y at
       ``rst_int``.
     - ``wakeup`` at every corner
     - Open. The first burst after wake-up decides -8.86 uA at sf, 3.8 uA
       below the decision bench's -5.11 uA there, and X dips 5 to 68 mV at
       release; on the pending list as ``review_release_transient``
   * - N2
     - While D and DB overlap, X and Y are tied through both switches, so X
       loses about 2.8 % of its distance from Y in each pattern period. The
       decision slope at 1 Gb/s, zero density 0.5, tt is 1.26 mV/uA against
       3.05 in the plan, so every voltage error at the strobe costs about 2.4
       times the current the budget assumed.
     - Wrong budget; shrinks mismatch margin
     - Not fixed. A shorter overlap, or a Y that tracks X, would cut the
       exchange. The per-burst model holds the tie as a term at each edge
       (g_rise and g_fall).
     - ``decision`` (slope printed as ``slope_mv_per_ua``), mismatch rows;
       ``model`` at every corner (``rise_tie_pf``, ``fall_tie_pf``)
     - The model's ties sum to 0.70 pF at tt against 10.8 pF on X, so X - R
       loses 6.5 % at each one in the data (3.5 % at ss_cold to 7.7 % at fs).
       At tt, 1 Gb/s and zero density 0.5 the slope is 1.32 mV/uA in the model
       and 1.28 mV/uA on transistors. Mismatch sigma 6.02 uA at tt and
       4.81 uA at ss_cold. Open, on the pending list as
       ``review_overlap_gain``
   * - N3
     - The follower load fed from vdda in zeros costs 304 uA, and the active
       current reads 1718 uA.
     - Blocks active_current
     - The follower's bleed is gone (1665 uA). Switching the load's cascode
       onto ``ncas`` kicked ``ncas`` at each one (-11.7 uA at ss_cold), and
       switching it at its drain, unfed in zeros, disturbed the mirror's gate
       line (the loop settled 2 LSB off and the first burst after wake-up
       decided +35 to +56 uA, in the sign-off run of commit 6f3c678). Both
       were taken back.
     - ``supply`` at tt
     - Fixed by the load on a gate line of its own (case D2): 1431 uA of vdda at tt,
       met
   * - N4
     - A ``pwr_dn`` pulse shorter than a clock period cuts the biases but is
       never seen by the counter, which then counts on a disturbed burst.
     - Minor
     - The counter document states a minimum ``pwr_dn`` pulse of one clock
       period plus setup.
     - APC counter, section Power-down and reset
     - Stated; no bench covers it
   * - N5
     - A's upward spikes at the edges (about 40 mV for 100 ps at sf) are read
       by no row.
     - Minor
     - Not fixed.
     - None yet
     - Open; on the pending list as ``review_a_spikes``. A's dip below its
       level in the one reaches 45.4 mV at ff_hot, against 50 mV: as D falls,
       S1's NMOS lets go of A a gate delay before its PMOS does
   * - N6
     - The bench's reference is not 540 uA at every corner.
     - Minor
     - Kept: it stands for a plain on-chip mirror, and every figure is
       referred to the measured pin current. Raising it to 576 uA at ss_cold
       moved ``core_dc`` by 6 mV or less (reviewer's run).
     - ``decision`` prints ``decision_iref_ua``
     - 507 to 562 uA over the corners

Drawn core
----------

The drawn core was reviewed from a clean-clone CI run of commit b666e86, with
the core's inner nodes saved at ff_hot and ss_cold, a current meter on each
block's supply, the README's commands tried on a fresh clone, and one fresh
reviewer (cases D1 to D6). The fix changed the plan, and one more fresh
reviewer, who had the specification and the changed plan, hunted failing
cases in it (cases R1 onwards). Results are from the sign-off run of commit
0eac36a unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - D1
     - The follower load's hand-over broke before it made at every rising D:
       its node fell to 0.13 V at ss_cold, ``iref`` dipped 5.2 mV and the
       laser current swung from 588 to 490 uA around its settled 506 uA. An
       isolated one's laser current was about 3 % short at mid-bit.
     - Serious for the laser's output
     - The load is a sink of its own, 15 fingers of 1 um on a gate line
       ``vload`` from a diode in the bias block, with 0.13 pF in the core.
       Its switch sits at its source and shares the compensation PMOS's gate,
       so its node never collapses and nothing of its switching reaches
       ``iref``, ``ncas`` or the DAC. XMLY's comment is gone with the old
       load. Strict make-before-break of the follower's load was tried and
       not kept (``review_load_handover``).
     - Own rows ``decision_laser_isolated``, ``decision_laser_run`` and
       ``decision_iref_ripple`` at every corner, both rates, every zero
       density
     - Laser current at mid-bit within -1.15 to +0.81 % of its settled value
       (-2.5 % at ss_cold before, on the old schematic in a run outside CI) and
       ``iref`` within 0.13 mV at mid-bit (about 5 mV before), at every
       corner, rate and zero density; the rows are met
   * - D2
     - Active current 1788 uA at tt against 1500 uA.
     - Blocks active_current
     - The load draws nothing in zeros and gaps; the ``ncas`` branch runs at
       94 uA in place of 135 uA. A start-up boost for ``ncas`` was tried
       and dropped, since ``p0`` arrives only with ``iref``. The other bias
       cuts and gate-driver changes tried are in the document Design
       failures, section Bias branches cut for the active current.
     - ``supply`` at tt, with own rows at zero densities 0 and 0.75 and the
       parked current
     - 1431 uA of vdda at tt, 1 Gb/s, zero density 0.5, met and off the pending list;
       920 uA at zero density 0 and 1163 uA at 0.75; 901 uA parked between
       bursts
   * - D3
     - ``make loop`` stopped on a fresh clone: the loop target did not build
       the drawn core.
     - Main job broken on a fresh clone
     - Every simulating target builds the layout first; a CI test checks it
       (``tests/test_make_loop.py``).
     - ``make loop`` on a fresh clone
     - On a fresh clone of commit 0eac36a, ``make loop`` drew and extracted the
       core, then printed the codes 27 28 29 30 29 30 29 30 in 7.0 min (with
       a CI run beside it); ``make layout`` and the model's commands of the
       README followed without error
   * - D4
     - The corner crossings were a record of an old schematic, with bias
       settling and the upper clamp missing at ff, 85 C, 1.62 V.
     - Corners not closed
     - Rerun on this design with the extracted core (document Corner
       crossings).
     - ``scripts/crossings.sh``
     - Settling mended at ff, 85 C, 1.62 V (23.8 ns); it now misses at ss,
       1.98 V, -40 C (25.1 ns, ``vload`` last); the upper clamp still passes
       0.43 uA at ff, 85 C, 1.62 V. Both listed under ``corner_crossings``
   * - D5
     - CI took 116 CPU-minutes before the model's bench was added.
     - Risks landing on a 2-core machine
     - No case, corner or sample dropped.
     - Wall and CPU time of ``.ci/run``
     - 18.1 min and 117.6 CPU-minutes at commit 0eac36a, with other work
       beside it; 11.0 min and 57.6 CPU-minutes at commit 786d5f3, run alone,
       under the aim and off the pending list
   * - D6
     - Thin margins: A's dip, bias settling, the first burst after wake-up.
     - Thin margins
     - The first burst after wake-up moved well inside its limit. A's dip and
       the settling stay under the 20 % asked for: the dip is S1's own
       injection staggered by its PMOS driver's delay, and the settling is
       set by ``iref``'s overshoot at release, which the follower load's line
       follows (``review_margins``).
     - ``decision``, ``startup``, ``wakeup`` at every corner
     - First burst after wake-up -8.86 uA at sf, 41 % inside its limit. A's
       dip 45.4 mV at ff_hot (9 % inside) and settling 23.7 ns at sf (1 %
       inside), both under the 20 % asked for; on the pending list as
       ``review_margins``
   * - R1
     - The follower load does not carry the mirror's current in short ones:
       at each one its source falls from 0.5 to 0.8 V onto vssa and pulls
       ``vload`` 49 to 79 mV down through the gate, so at mid-bit of an
       isolated one the load carries 0.82 to 0.85 of the mirror's current and
       Y rises 14 to 20 mV at each first one (reviewer's runs on the extracted
       core, ss_cold and ff_hot, 1 Gb/s, zero density 0.75).
     - Marginal; no row reads the follower's current
     - Not fixed: each way of giving the charge back cost supply current or
       a data-driver row (document Design failures, section Charge of the
       load's gate on its own line).
     - ``decision`` at every corner; the decision rows read its effect
     - Open, on the pending list as ``review_follower_current``
   * - R2
     - The load's diode is one finger of 1 by 0.35 um, so the load's ratio to
       the mirror has a mismatch sigma of 6.9 % (12 samples at tt, schematic,
       reviewer's run). A current of 8 uA into ``vload``, about 3 sigma,
       moved the decision point by 2.1 uA at ss_cold.
     - Marginal
     - Kept: a larger diode at the same density costs supply current.
     - ``decision_mismatch`` (30 samples at tt and ss_cold), which draws the
       load's mismatch with every other device's
     - Mismatch sigma 5.67 uA at tt and 4.88 uA at ss_cold, met
   * - R3
     - ``startup_settle`` at sf read 25.1 ns with the ``ncas`` diode at the old
       density, and the circuit comment on the parked ``vload`` level was
       wrong (parked 0.13 to 0.25 V under its level, not within 0.1 V).
     - Fails an own row
     - The ``ncas`` diode keeps the width that leaves the mirror's margin at
       100.6 mV; the comment is corrected.
     - ``startup`` at every corner
     - 23.7 ns at sf, the worst corner, met
   * - R4
     - Active current: 1427 uA with the load's switch on ``comp_gate_p``,
       1530 uA with it on D.
     - Marginal; fails on the D variant
     - The switch stays on ``comp_gate_p``.
     - ``supply`` at tt
     - 1431 uA of vdda at tt, met
   * - R5
     - The load's 540 uA, switched at every edge, returned along the shared
       ``vssa`` track for about 71 um, about 4 mV steps under the capacitors'
       bottom plates and the switches' bodies (hand estimate; the extraction
       is capacitance only), through one via.
     - Marginal, not simulated
     - The load's switch returns on a track of its own to the ``vssa`` pin,
       through two risers.
     - ``make layout``; DRC and LVS in ``signoff/core.toml``
     - Drawn; no resistive extraction is run, so no figure shows the steps
   * - R6
     - A short power-down (100 ns) entered from the active state, then a
       burst: the first decision read -10.72 uA at sf, against -9.76 uA from
       a settled power-down.
     - No finding
     - None.
     - ``wakeup`` at every corner; the reviewer's run of the short power-down
     - First burst after a settled power-down -8.86 uA at sf, met

The reviewer also ran, with no fault found: the sink's kicks against
``iref`` (0.08 to 0.16 mV peak to peak over a burst), the laser current
(within 0.74 % of its settled value), a 1 us gap at ff_hot, power-down
leakage at ff_hot and the layout's wiring of the new devices. Not run by the
reviewer: the mismatch rows, the loops, ``overload``, ``core_dc``, ``model``
and ``powerdown`` on the reviewed design; those run in the sign-off run.

Counter clock gates
-------------------

The counter's clock gates, the flow without a clock tree and the supply
bench that counts the counter on transistors were reviewed once by a
reviewer who had only the specification and the changed plan, on commit
126bb00. Results now are from the sign-off run of commit 0623712 unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - G0
     - The supply rows counted vdda alone; with the counter on transistors
       the macro drew 1608 uA at tt.
     - Blocks active_current
     - The counter gates its clocks; no clock tree.
     - ``supply`` at tt
     - 1450 uA, met
   * - G8
     - The ``clk`` pin drives the gates and the synchroniser with no buffer,
       and the timing assumes 0.2 ns edges that no document stated.
     - Marginal
     - The datasheet and the counter's document state edges of 0.2 ns or
       less and the pin's 20 fF.
     - The flow's timing with the pin's edge raised
     - Slow-corner setup slack 0.08 ns at 0.2 and 0.3 ns edges, 0.04 ns at
       0.4 ns, -0.01 ns at 0.5 ns
   * - G9
     - ``strobe`` left its pin 2.06 ns after the edge at the slow corner,
       through a delay cell as port buffer, leaving the latch 0.79 ns to
       return ``dec`` against the 0.95 ns it takes for 1 mV at ss_cold
       (0.88 ns before the gates).
     - Serious near the decision point
     - ``strobe`` has an output budget of 1.9 ns and ``dec`` an input delay
       of 2.75 ns, their sum with the latch's delay.
     - ``flow`` (own constraints)
     - ``strobe`` at 1.78 ns, 0.97 ns for the latch; setup slack 0.082 ns,
       hold 0.132 ns
   * - G10
     - The clock pin's charge came from the bench's driver on an uncounted
       supply: 9.17 uA against the counter's counted 10.05 uA.
     - Misleading figure
     - The clock's buf_2 sits on the counted supply.
     - ``supply`` at tt
     - Counter 20.1 uA through the data; 1450 uA in all, met
   * - G11
     - The data window is the counter's quietest time; over a burst period it
       draws about five times as much.
     - Misleading figure
     - The bench prints the counter's current over the burst period and
       parked too, and the documents give all three.
     - ``supply`` at tt
     - 20.1 uA through the data, 57.0 uA over the burst period, 112 uA
       parked
   * - G14
     - In power-down the gates stay open through ``rst_int``, and the
       power-down row counts vdda alone.
     - Misleading figure
     - None in the design; the datasheet asks you to stop ``clk`` at its
       source in power-down, and the row's scope is on the pending list
       (``powerdown_vddd``).
     - ``powerdown`` at ff_hot; ``supply`` parked
     - 3.33 uA of vdda; 0.97 uA of counter leakage from the flow's estimate;
       112 uA if the clock runs
   * - G15
     - The documents still said that every flop clocks on every cycle and
       gave the flow's 299 uA.
     - Wrong documents
     - The documents give the gates and the transistor figures.
     - This run's tables
     - Updated

The reviewer found no fault in the other cases. Its gate-level simulation of
the routed netlist with the kit's functional models passed the counter's
testbench, 179,607 checks with no failure and no unknown output, which
covers the enables (G1), the steps being current at every count (G2) and
power-down during the data and the strobe (G3). Its transistor run showed no
pulse on the gated clocks through the data, 0.62 mV at most (G5), and its
two-burst run gave 1428.8 and 1434.7 uA at codes 32 and 31 (G12). The
flow's timing reports the three gates' checks, 1.05 ns of setup and
0.14 ns of hold at worst (G6), and the synchroniser's hold to the gated flops
at 0.091 ns on commit 126bb00 (G7). Read, not simulated: ``rst_n`` released
near an edge, which loads every sequencer flop's reset value while the
synchroniser is still high (G4), and the lumped wiring, whose charge does
not depend on its resistance (G13). Not run by the reviewer: a timed
gate-level simulation, and metastability through the synchroniser into
``strobe``.
