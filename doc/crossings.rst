Corner crossings
================

The locked corners hold process, supply, temperature and passives together:
slow transistors are cold at 1.62 V with high passives, fast ones hot at
1.98 V with low passives. The specification's ranges also allow them to meet
the other way round. Each block's shortest bench was run once at four such
crossings, outside CI, on the design of the sign-off run that the section
Results names, with the comparator core simulated from its extracted layout
and the other blocks from their schematics:

========================= ======= ====== ===== ==========
Crossing                  Process Supply Temp. Passives
========================= ======= ====== ===== ==========
``ss_cold_high_supply``   ss      1.98 V -40 C high
``ff_hot_low_supply``     ff      1.62 V 85 C  low
``ss_cold_passives_low``  ss      1.62 V -40 C low
``ff_hot_passives_high``  ff      1.98 V 85 C  high
========================= ======= ====== ===== ==========

The corners are in ``benches/crossings.toml``, which includes the sign-off
configuration, and you run them with::

    JOBS=3 bash scripts/crossings.sh

The decision bench runs its hardest case alone (1 Gb/s, zero density 0.75,
no mismatch). The counter has no analog corner and is not run.

Results
-------

The run used the circuits and layout script of commit c9aa6f2, which the
sign-off run that the README quotes (commit 0eac36a) keeps; the decision
bench still searched its trip point with halving steps then.
Every figure below is from the extracted core and the schematics of the other
blocks. A verdict is the row's own limit at the crossing. The decision bench's
one case (1 Gb/s, zero density 0.75) has isolated ones only, so its laser
figure is read against the limit of ``decision_laser_isolated``.

=============== ============= ==================== ==================================== ================================= ==========================
Block           Bench         Crossing             Row or figure                        Figure                            Verdict
=============== ============= ==================== ==================================== ================================= ==========================
Bias            startup       ss_cold_high_supply  startup_settle                       25.12 ns                          missed
Bias            startup       ss_cold_high_supply  startup_keeper_offset                13.08 mV                          met
Bias            startup       ff_hot_low_supply    startup_settle                       23.78 ns                          met
Bias            startup       ff_hot_low_supply    startup_keeper_offset                -9.375 mV                         met
Bias            startup       ss_cold_passives_low startup_settle                       21.66 ns                          met
Bias            startup       ss_cold_passives_low startup_keeper_offset                26.16 mV                          missed
Bias            startup       ff_hot_passives_high startup_settle                       22.72 ns                          met
Bias            startup       ff_hot_passives_high startup_keeper_offset                -14.77 mV                         met
Comparator core core_dc       ss_cold_high_supply  core_overdrive_n                     208.1 mV                          met
Comparator core core_dc       ss_cold_high_supply  core_overdrive_p                     416.1 mV                          met
Comparator core core_dc       ss_cold_high_supply  core_mirror_margin_closed            132.9 mV                          met
Comparator core core_dc       ss_cold_high_supply  core_mirror_margin_open              132.9 mV                          met
Comparator core core_dc       ss_cold_high_supply  core_mirror_margin_clamped           129.5 mV                          met
Comparator core core_dc       ss_cold_high_supply  core_hold_error                      0.4843 mV                         met
Comparator core core_dc       ss_cold_high_supply  core_clamp_rest                      7.219e-05 uA                      met (below the unit check)
Comparator core core_dc       ss_cold_high_supply  core_clamp_low                       3.257 uA                          missed
Comparator core core_dc       ss_cold_high_supply  core_upper_clamp_high                0.0005019 uA                      met
Comparator core core_dc       ff_hot_low_supply    core_overdrive_n                     283.3 mV                          met
Comparator core core_dc       ff_hot_low_supply    core_overdrive_p                     638 mV                            met
Comparator core core_dc       ff_hot_low_supply    core_mirror_margin_closed            160.1 mV                          met
Comparator core core_dc       ff_hot_low_supply    core_mirror_margin_open              160.1 mV                          met
Comparator core core_dc       ff_hot_low_supply    core_mirror_margin_clamped           -23.79 mV                         missed
Comparator core core_dc       ff_hot_low_supply    core_hold_error                      0.3868 mV                         met
Comparator core core_dc       ff_hot_low_supply    core_clamp_rest                      0.4532 uA                         missed
Comparator core core_dc       ff_hot_low_supply    core_clamp_low                       159.7 uA                          missed
Comparator core core_dc       ff_hot_low_supply    core_upper_clamp_high                0.4318 uA                         missed
Comparator core core_dc       ss_cold_passives_low core_overdrive_n                     172.2 mV                          met
Comparator core core_dc       ss_cold_passives_low core_overdrive_p                     125.9 mV                          met
Comparator core core_dc       ss_cold_passives_low core_mirror_margin_closed            100.6 mV                          met
Comparator core core_dc       ss_cold_passives_low core_mirror_margin_open              100.6 mV                          met
Comparator core core_dc       ss_cold_passives_low core_mirror_margin_clamped           98.68 mV                          met
Comparator core core_dc       ss_cold_passives_low core_hold_error                      0.2473 mV                         met
Comparator core core_dc       ss_cold_passives_low core_clamp_rest                      0.3337 uA                         missed
Comparator core core_dc       ss_cold_passives_low core_clamp_low                       439.7 uA                          missed
Comparator core core_dc       ss_cold_passives_low core_upper_clamp_high                0.02454 uA                        met
Comparator core core_dc       ff_hot_passives_high core_overdrive_n                     368.3 mV                          met
Comparator core core_dc       ff_hot_passives_high core_overdrive_p                     882.6 mV                          met
Comparator core core_dc       ff_hot_passives_high core_mirror_margin_closed            196.2 mV                          met
Comparator core core_dc       ff_hot_passives_high core_mirror_margin_open              196.2 mV                          met
Comparator core core_dc       ff_hot_passives_high core_mirror_margin_clamped           -19.79 mV                         missed
Comparator core core_dc       ff_hot_passives_high core_hold_error                      0.5428 mV                         met
Comparator core core_dc       ff_hot_passives_high core_clamp_rest                      0.002145 uA                       met
Comparator core core_dc       ff_hot_passives_high core_clamp_low                       2.573 uA                          missed
Comparator core core_dc       ff_hot_passives_high core_upper_clamp_high                0.02562 uA                        met
Comparator core decision      ss_cold_high_supply  decision_error                       -5.249 uA                         met
Comparator core decision      ss_cold_high_supply  decision_x_swing                     17.14 mV                          met
Comparator core decision      ss_cold_high_supply  decision_hold_transient              1.765 mV                          met
Comparator core decision      ss_cold_high_supply  decision_dip                         26.02 mV                          met
Comparator core decision      ss_cold_high_supply  decision_cascode_margin              639.5 mV                          met
Comparator core decision      ss_cold_high_supply  decision_laser_dev                   0.843 %                           met
Comparator core decision      ss_cold_high_supply  decision_iref_ripple                 0.0225 mV                         met
Comparator core decision      ff_hot_low_supply    decision_error                       -2.195 uA                         met
Comparator core decision      ff_hot_low_supply    decision_x_swing                     14.52 mV                          met
Comparator core decision      ff_hot_low_supply    decision_hold_transient              -0.2042 mV                        met
Comparator core decision      ff_hot_low_supply    decision_dip                         19.61 mV                          met
Comparator core decision      ff_hot_low_supply    decision_cascode_margin              274.8 mV                          met
Comparator core decision      ff_hot_low_supply    decision_laser_dev                   0.4463 %                          met
Comparator core decision      ff_hot_low_supply    decision_iref_ripple                 0.0342 mV                         met
Comparator core decision      ss_cold_passives_low decision_error                       -3.661 uA                         met
Comparator core decision      ss_cold_passives_low decision_x_swing                     16.18 mV                          met
Comparator core decision      ss_cold_passives_low decision_hold_transient              1.975 mV                          met
Comparator core decision      ss_cold_passives_low decision_dip                         6.256 mV                          met
Comparator core decision      ss_cold_passives_low decision_cascode_margin              406.1 mV                          met
Comparator core decision      ss_cold_passives_low decision_laser_dev                   0.4666 %                          met
Comparator core decision      ss_cold_passives_low decision_iref_ripple                 0.0551 mV                         met
Comparator core decision      ff_hot_passives_high decision_error                       -1.885 uA                         met
Comparator core decision      ff_hot_passives_high decision_x_swing                     17.32 mV                          met
Comparator core decision      ff_hot_passives_high decision_hold_transient              -1.048 mV                         met
Comparator core decision      ff_hot_passives_high decision_dip                         42.81 mV                          met
Comparator core decision      ff_hot_passives_high decision_cascode_margin              456 mV                            met
Comparator core decision      ff_hot_passives_high decision_laser_dev                   -0.2113 %                         met
Comparator core decision      ff_hot_passives_high decision_iref_ripple                 0.0401 mV                         met
Latch           latch_trip    ss_cold_high_supply  latch_trip_point                     0.2455 mV                         met
Latch           latch_trip    ss_cold_high_supply  latch_delay                          0.5545 ns                         met
Latch           latch_trip    ff_hot_low_supply    latch_trip_point                     0.4922 mV                         met
Latch           latch_trip    ff_hot_low_supply    latch_delay                          0.5843 ns                         met
Latch           latch_trip    ss_cold_passives_low latch_trip_point                     0.2769 mV                         met
Latch           latch_trip    ss_cold_passives_low latch_delay                          0.9494 ns                         met
Latch           latch_trip    ff_hot_passives_high latch_trip_point                     0.2453 mV                         met
Latch           latch_trip    ff_hot_passives_high latch_delay                          0.4399 ns                         met
Data driver     databuf_edges ss_cold_high_supply  databuf_crossing                     866 mV                            met
Data driver     databuf_edges ss_cold_high_supply  databuf_pulse                        1.31 ps                           met
Data driver     databuf_edges ff_hot_low_supply    databuf_crossing                     711.1 mV                          met
Data driver     databuf_edges ff_hot_low_supply    databuf_pulse                        2.774 ps                          met
Data driver     databuf_edges ss_cold_passives_low databuf_crossing                     735.9 mV                          met
Data driver     databuf_edges ss_cold_passives_low databuf_pulse                        3.792 ps                          met
Data driver     databuf_edges ff_hot_passives_high databuf_crossing                     835.9 mV                          met
Data driver     databuf_edges ff_hot_passives_high databuf_pulse                        1.571 ps                          met
DAC             dac_static    ss_cold_high_supply  code 30 against the mirror, DNL, INL -0.117 %, 0.0483 LSB, 0.0324 LSB  no row; works
DAC             dac_static    ff_hot_low_supply    code 30 against the mirror, DNL, INL 0.0491 %, -0.0384 LSB, 0.0293 LSB no row; works
DAC             dac_static    ss_cold_passives_low code 30 against the mirror, DNL, INL -0.18 %, 0.0486 LSB, 0.0355 LSB   no row; works
DAC             dac_static    ff_hot_passives_high code 30 against the mirror, DNL, INL 0.108 %, -0.0388 LSB, 0.0266 LSB  no row; works
=============== ============= ==================== ==================================== ================================= ==========================

What the crossings found
------------------------

Two rows miss at a crossing beyond what they do at the locked corners. Both
are on the pending list under ``corner_crossings``:

- ``startup_settle`` takes 25.1 ns at ``ss_cold_high_supply`` against 24 ns,
  and the follower load's gate line ``vload`` is the last node. The line
  follows ``vcu``, whose slow tail follows the last millivolt of ``iref``,
  and its diode's overdrive is about three times the mirror unit's, so the
  tail is three times larger on ``vload`` (section Line capacitor that
  slowed the start-up of the document Design failures). The earlier miss at
  ``ff_hot_low_supply`` is mended: 23.8 ns there, with ``ncas`` the last
  node, since the cascode branch keeps 94 uA.
- The upper clamp passes 0.43 uA at ``ff_hot_low_supply`` against 0.12 uA,
  as before. At 1.62 V and 85 C, X at V_R + 250 mV lies only about 0.3 V
  over the clamp's gate; a higher gate would leave the clamp short of the
  594 uA excess at code 63 (``overload_x_high``). It was not mended.

The lower clamp's rows, the mirror margin under the clamp and the keeper level
miss here as they do at the locked corners, where they are pending already.
The latch, the DAC, the data driver and the decision point work at every
crossing: the decision-point error stays within -5.2 to -1.9 uA, A's hold
and dip rows hold, the laser current at mid-bit stays within 0.9 % of its
settled value and ``iref``'s ripple at mid-bit under 0.06 mV.
