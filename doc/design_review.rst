Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and a second review of the plan added four cases (C1 to C4). Each row gives
the failing case, its severity, the fix and the test or run that covers it,
with that run's result now. Results are from schematic simulation, in the sign-off run of commit 88b1142
(``signoff run signoff/apc.toml``) unless another run is named.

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
     - Overdrives 186 mV (NMOS) and 114 mV (PMOS) at ss_cold, the worst corner; decision-point error within -11.5 to +0.4 uA at every corner, rate and zero density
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
     - Hold error of A 0.52 mV at worst (ff_hot)
   * - R3
     - ``loop_corners`` scored at a tie: a transistor loop dithering 30 and 31
       and a model dithering 29 and 30 are 2 LSB apart while both are right.
     - Wrong figure
     - The score is the distance from each code of bursts 6 to 8 to the
       nearest code that the model takes in bursts 5 to 8.
     - ``tests/test_loop.py`` (scoring on known sequences, both orders)
     - Passes; the ``loop`` bench itself waits for the model
   * - R4
     - Nothing resets X or samples R after power-down release or reset, and X
       drifts while the biases are off.
     - Blocks wakeup_decision
     - ``rst_int`` and ``smp`` are high in power-down, in reset and whenever
       no burst runs; a keeper parks X and R; the release waits five parked
       cycles after a synchronised ``pwr_dn`` release.
     - ``logic`` bench (``pwr_dn`` at gap cycles 1, 4 and 7 and mid-burst);
       ``wakeup`` at every corner
     - Logic bench: 0 failures. Wake-up: mirror settles in 24.8 ns at tt but 33.1 ns at ss_cold, and the first burst decides 94 uA low at tt (211 uA at ss_cold); both rows pending
   * - R5
     - With ``iref`` released in power-down the bench's 540 uA source has
       nowhere to go.
     - Wrong figure
     - The bench's reference is switched off by ``pwr_dn``; the macro pulls
       ``iref`` to vssa.
     - ``powerdown`` prints ``iref_pin_mv`` beside ``idd_ua``
     - 0.64 uA at ff_hot, iref pin at 0.7 uV
   * - R6
     - Nothing limits X upward at code 63, so X passes vdda.
     - Breaks the voltage rule
     - An upper clamp, a PMOS from X to vssa whose gate is one replica Vsg
       below vdda, sinks the excess once X nears vdda.
     - ``overload`` (codes 63 and 0, all ones, 500 Mb/s)
     - Highest X 6 mV under vdda at ss_cold; at ff_hot the mirror is 2.5 mV short of saturation under the lower clamp at code 0 (pending)
   * - R7
     - At 500 Mb/s and zero density 0 the gain is 12.2 mV/uA, so a wide
       straddle drives X into a clamp and biases the interpolation.
     - Wrong figure
     - The straddle is the code-30 current plus and minus 6 uA, moved onto the
       point when it falls outside; the working range is V_R +/- 250 mV.
     - ``decision`` prints ``x_swing_mv`` (row ``decision_x_swing``);
       ``core_dc`` reads the clamps across the range
     - Largest swing of X 82 mV (ff_hot, 500 Mb/s, zero density 0)
   * - R8
     - An LVT clamp tied to vdda cannot carry 540 uA before the mirror's
       compliance and leak under 0.12 uA at rest.
     - Blocks decision_error
     - The clamp's gate comes from a replica of the clamp on a level set above
       the mirror's compliance; its drain is on vdda.
     - ``core_dc`` (clamp current at rest and at V_R - 250 mV)
     - Not met: the clamp passes 1.5 uA at rest and 720 uA at V_R - 250 mV at ss_cold (pending)
   * - R9
     - The data driver was budgeted at 400 uA, but the gate loads need 0.6 to
       0.9 mA at 1 Gb/s.
     - Minor
     - S1 sized first; one driver pair drives S1, the compensation switch and
       the DAC pair.
     - ``supply`` at typical
     - 833 uA at tt
   * - C1
     - Reset ended 32 ns after each burst, so X and R floated through long
       gaps and the decision point drifted with leakage.
     - Blocks decision_error in service
     - The counter holds ``rst_int`` and ``smp`` high whenever no burst runs
       and releases the node on ``burst_en``, two cycles before the first bit.
     - ``logic`` bench (long idle gaps, too-short gaps)
     - Logic bench: 0 failures over long idle and too-short gaps. A decision case with a 125 us gap was not simulated in ngspice
   * - C2
     - S1 conducts for a shorter time than the DAC pulse at slow and cold,
       which alone exceeds the limit.
     - Blocks decision_error
     - S1 and the compensation switch form a pair that hands the mirror's
       current over at the crossing of D and DB, and the DAC pair is driven by
       the same D and DB nodes, so both hand over at one instant. The driver
       makes D and DB cross high, so that neither common node dips.
     - ``decision`` at every corner
     - Decision-point error within -11.5 to +0.4 uA at every corner; S1 against the DAC pulse within 3.1 ps (``databuf_edges``)
   * - C3
     - The decision figure is read from the node voltage at the strobe, so
       latch kickback and offset escape it.
     - Wrong figure
     - Not yet fixed: ``decision`` still interpolates to X = R. It prints the
       latch's decision for both runs beside the figure.
     - Pending item ``decision_to_trip_point``
     - Open
   * - C4
     - Rows that must hold after extraction sit in a configuration that
       judges schematics.
     - Wrong figure
     - Not yet built: the core is not drawn. Every row's figure is marked as
       from the schematic.
     - Pending items ``layout_apc_core`` and ``analog_configuration``
     - Open
