Corner crossings
================

The locked corners hold process, supply, temperature and passives together:
slow transistors are cold at 1.62 V with high passives, fast ones hot at
1.98 V with low passives. The specification's ranges also allow them to meet
the other way round. Each block's shortest bench was run once at four such
crossings, outside CI, on the schematic of commit 2581063:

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

    JOBS=8 bash scripts/crossings.sh

The decision bench runs its hardest case alone (1 Gb/s, zero density 0.75,
no mismatch). The counter has no analog corner and is not run.

Results
-------

Every figure below is from the schematic. A verdict is the row's own limit at
the crossing.

=============== ============= ==================== ==================================== ================================= =================================
Block           Bench         Crossing             Row or figure                        Figure                            Verdict
=============== ============= ==================== ==================================== ================================= =================================
Bias            startup       ss_cold_high_supply  startup_settle                       21.94 ns                          met
Bias            startup       ss_cold_high_supply  startup_keeper_offset                12.46 mV                          met
Bias            startup       ff_hot_low_supply    startup_settle                       24.78 ns                          missed
Bias            startup       ff_hot_low_supply    startup_keeper_offset                -8.62 mV                          met
Bias            startup       ss_cold_passives_low startup_settle                       22.6 ns                           met
Bias            startup       ss_cold_passives_low startup_keeper_offset                25.59 mV                          missed
Bias            startup       ff_hot_passives_high startup_settle                       23.48 ns                          met
Bias            startup       ff_hot_passives_high startup_keeper_offset                -14.37 mV                         met
Comparator core core_dc       ss_cold_high_supply  core_overdrive_n                     207.1 mV                          met
Comparator core core_dc       ss_cold_high_supply  core_overdrive_p                     417.9 mV                          met
Comparator core core_dc       ss_cold_high_supply  core_mirror_margin_closed            136.7 mV                          met
Comparator core core_dc       ss_cold_high_supply  core_mirror_margin_open              136.7 mV                          met
Comparator core core_dc       ss_cold_high_supply  core_mirror_margin_clamped           133.3 mV                          met
Comparator core core_dc       ss_cold_high_supply  core_hold_error                      0.4819 mV                         met
Comparator core core_dc       ss_cold_high_supply  core_clamp_rest                      7.02e-05                          met (in uA, below the unit check)
Comparator core core_dc       ss_cold_high_supply  core_clamp_low                       3.201 uA                          missed
Comparator core core_dc       ss_cold_high_supply  core_upper_clamp_high                0.0005118 uA                      met
Comparator core core_dc       ff_hot_low_supply    core_overdrive_n                     283.1 mV                          met
Comparator core core_dc       ff_hot_low_supply    core_overdrive_p                     639.2 mV                          met
Comparator core core_dc       ff_hot_low_supply    core_mirror_margin_closed            164 mV                            met
Comparator core core_dc       ff_hot_low_supply    core_mirror_margin_open              164 mV                            met
Comparator core core_dc       ff_hot_low_supply    core_mirror_margin_clamped           -27.37 mV                         missed
Comparator core core_dc       ff_hot_low_supply    core_hold_error                      0.3875 mV                         met
Comparator core core_dc       ff_hot_low_supply    core_clamp_rest                      0.4488 uA                         missed
Comparator core core_dc       ff_hot_low_supply    core_clamp_low                       159 uA                            missed
Comparator core core_dc       ff_hot_low_supply    core_upper_clamp_high                0.434 uA                          missed
Comparator core core_dc       ss_cold_passives_low core_overdrive_n                     171.2 mV                          met
Comparator core core_dc       ss_cold_passives_low core_overdrive_p                     127.8 mV                          met
Comparator core core_dc       ss_cold_passives_low core_mirror_margin_closed            105.1 mV                          met
Comparator core core_dc       ss_cold_passives_low core_mirror_margin_open              105.1 mV                          met
Comparator core core_dc       ss_cold_passives_low core_mirror_margin_clamped           103.2 mV                          met
Comparator core core_dc       ss_cold_passives_low core_hold_error                      0.2492 mV                         met
Comparator core core_dc       ss_cold_passives_low core_clamp_rest                      0.3272 uA                         missed
Comparator core core_dc       ss_cold_passives_low core_clamp_low                       439 uA                            missed
Comparator core core_dc       ss_cold_passives_low core_upper_clamp_high                0.02484 uA                        met
Comparator core core_dc       ff_hot_passives_high core_overdrive_n                     368 mV                            met
Comparator core core_dc       ff_hot_passives_high core_overdrive_p                     883.7 mV                          met
Comparator core core_dc       ff_hot_passives_high core_mirror_margin_closed            199.8 mV                          met
Comparator core core_dc       ff_hot_passives_high core_mirror_margin_open              199.8 mV                          met
Comparator core core_dc       ff_hot_passives_high core_mirror_margin_clamped           -23.21 mV                         missed
Comparator core core_dc       ff_hot_passives_high core_hold_error                      0.5346 mV                         met
Comparator core core_dc       ff_hot_passives_high core_clamp_rest                      0.002106 uA                       met
Comparator core core_dc       ff_hot_passives_high core_clamp_low                       2.55 uA                           missed
Comparator core core_dc       ff_hot_passives_high core_upper_clamp_high                0.0258 uA                         met
Comparator core decision      ss_cold_high_supply  decision_error                       -5.436 uA                         met
Comparator core decision      ss_cold_high_supply  decision_x_swing                     11.2 mV                           met
Comparator core decision      ss_cold_high_supply  decision_hold_transient              3.014 mV                          met
Comparator core decision      ss_cold_high_supply  decision_dip                         9.015 mV                          met
Comparator core decision      ss_cold_high_supply  decision_cascode_margin              649.6 mV                          met
Comparator core decision      ff_hot_low_supply    decision_error                       -3.032 uA                         met
Comparator core decision      ff_hot_low_supply    decision_x_swing                     9.551 mV                          met
Comparator core decision      ff_hot_low_supply    decision_hold_transient              -1.149 mV                         met
Comparator core decision      ff_hot_low_supply    decision_dip                         13.67 mV                          met
Comparator core decision      ff_hot_low_supply    decision_cascode_margin              277.1 mV                          met
Comparator core decision      ss_cold_passives_low decision_error                       -5.122 uA                         met
Comparator core decision      ss_cold_passives_low decision_x_swing                     11.59 mV                          met
Comparator core decision      ss_cold_passives_low decision_hold_transient              2.111 mV                          met
Comparator core decision      ss_cold_passives_low decision_dip                         3.006 mV                          met
Comparator core decision      ss_cold_passives_low decision_cascode_margin              401.7 mV                          met
Comparator core decision      ff_hot_passives_high decision_error                       -1.725 uA                         met
Comparator core decision      ff_hot_passives_high decision_x_swing                     11.58 mV                          met
Comparator core decision      ff_hot_passives_high decision_hold_transient              -1.418 mV                         met
Comparator core decision      ff_hot_passives_high decision_dip                         27.53 mV                          met
Comparator core decision      ff_hot_passives_high decision_cascode_margin              463.6 mV                          met
Latch           latch_trip    ss_cold_high_supply  latch_trip_point                     0.1485 mV                         met
Latch           latch_trip    ss_cold_high_supply  latch_delay                          0.4432 ns                         met
Latch           latch_trip    ff_hot_low_supply    latch_trip_point                     0.4427 mV                         met
Latch           latch_trip    ff_hot_low_supply    latch_delay                          0.4608 ns                         met
Latch           latch_trip    ss_cold_passives_low latch_trip_point                     0.2768 mV                         met
Latch           latch_trip    ss_cold_passives_low latch_delay                          0.7705 ns                         met
Latch           latch_trip    ff_hot_passives_high latch_trip_point                     0.1459 mV                         met
Latch           latch_trip    ff_hot_passives_high latch_delay                          0.3408 ns                         met
Data driver     databuf_edges ss_cold_high_supply  databuf_crossing                     878.3 mV                          met
Data driver     databuf_edges ss_cold_high_supply  databuf_pulse                        1.182 ps                          met
Data driver     databuf_edges ff_hot_low_supply    databuf_crossing                     731.2 mV                          met
Data driver     databuf_edges ff_hot_low_supply    databuf_pulse                        1.709 ps                          met
Data driver     databuf_edges ss_cold_passives_low databuf_crossing                     757.8 mV                          met
Data driver     databuf_edges ss_cold_passives_low databuf_pulse                        2.16 ps                           met
Data driver     databuf_edges ff_hot_passives_high databuf_crossing                     848.8 mV                          met
Data driver     databuf_edges ff_hot_passives_high databuf_pulse                        1.146 ps                          met
DAC             dac_static    ss_cold_high_supply  code 30 against the mirror, DNL, INL -0.109 %, 0.0483 LSB, 0.0324 LSB  no row; works
DAC             dac_static    ff_hot_low_supply    code 30 against the mirror, DNL, INL 0.0508 %, -0.0384 LSB, 0.0293 LSB no row; works
DAC             dac_static    ss_cold_passives_low code 30 against the mirror, DNL, INL -0.188 %, 0.0486 LSB, 0.0354 LSB  no row; works
DAC             dac_static    ff_hot_passives_high code 30 against the mirror, DNL, INL 0.116 %, -0.0388 LSB, 0.0266 LSB  no row; works
=============== ============= ==================== ==================================== ================================= =================================

What the crossings found
------------------------

Two rows miss at a crossing beyond what they do at the locked corners, and
both are on the pending list under ``corner_crossings``:

- ``startup_settle`` takes 24.8 ns at ``ff_hot_low_supply`` against 24 ns.
  At the locked corners the cascode bias ``ncas`` is the last node to
  settle; which node is last at this crossing has not been read yet.
- The upper clamp passes 0.43 uA at ``ff_hot_low_supply`` against 0.12 uA. It
  holds its row at the locked corners with almost no margin (0.119 uA at sf).

The lower clamp's rows, the mirror margin under the clamp and the keeper level
miss here as they do at the locked corners, where they are pending already.
The latch, the DAC, the data driver and the decision point work at every
crossing: the decision-point error stays within -5.4 to -1.7 uA, and A's hold
and dip rows hold.
