.. ------------------------------------------------------------------------------
.. crossings.rst   block benches at the range crossings
.. ------------------------------------------------------------------------------

Range crossings
===============

1. Runs
-------

The sign-off corners pair slow transistors with cold, low supply and high
passives, and fast transistors with hot, high supply and low passives. The
crossings below take the other combinations that the specification's ranges
allow. ``make crossings`` runs each block's shortest benches once at each of
them, outside CI: the select core alone (taps), the hold core (stability,
droop and headroom), the string and tree through the select core
(string_tree) and the whole circuit with its sequencer (function). Both cores
are their C-only extractions in every bench but headroom and string_tree,
which read device parameters by instance name and therefore run on the
schematic. The supply_step bench sets its own supplies over the full range,
so it has no supply crossing and is not run here.

The following table gives each crossing and how it is reached.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Passives
     - Reached by
   * - ss_85c_1v6
     - ss
     - 1.6
     - 85
     - high
     - slow_cold with ``--at temp=85 --at vdd=1.6``
   * - ff_85c_1v6
     - ff
     - 1.6
     - 85
     - low
     - fast_hot with ``--at vdd=1.6``
   * - ff_m40c_1v95
     - ff
     - 1.95
     - -40
     - low
     - fast_hot with ``--at temp=-40``
   * - tt_passives_high
     - tt
     - 1.8
     - 27
     - high
     - corner of sweeps/crossings.toml
   * - tt_passives_low
     - tt
     - 1.8
     - 27
     - low
     - corner of sweeps/crossings.toml

2. Results
----------

Every block worked at every crossing, and every row of the specification and
of the project that these benches carry was met. No block had to be mended
and no case was added to the pending list. The following table gives the
main figures of one run of ``make crossings`` on this revision. The taps
bench of that run printed its tap voltages without its measurement script,
so it was run again alone at each crossing with the script, and those runs
give its figures. Every figure that the runs printed, met or not, is in
crossings_figures.csv beside this page, which scripts/crossings_record.py
writes from the same runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_85c_1v6
     - ff_85c_1v6
     - ff_m40c_1v95
     - tt_passives_high
     - tt_passives_low
   * - function.held_error_mv
     - at most 20
     - 3.03
     - 2.69
     - 1.52
     - 2.40
     - 2.14
   * - function.write_overshoot_mv
     - at most 9.375
     - 0.40
     - 0.16
     - 0.26
     - 0.31
     - 0.21
   * - function.aout_error_mv
     - at most 4.6875
     - 0.048
     - 0.043
     - 0.062
     - 0.031
     - 0.062
   * - function.refresh_glitch_mv
     - at most 4.6875
     - 0.45
     - 0.60
     - 0.42
     - 0.29
     - 0.35
   * - function.sample_lead_us
     - at least 4
     - 5.00
     - 5.00
     - 5.00
     - 5.00
     - 5.00
   * - function.refresh_period_us
     - 1023.5 to 1024.5
     - 1024.0
     - 1024.0
     - 1024.0
     - 1024.0
     - 1024.0
   * - stability.phase_margin_deg
     - at least 55
     - 90.8
     - 87.7
     - 89.5
     - 92.2
     - 88.1
   * - stability.phase_margin_open_deg
     - at least 55
     - 91.6
     - 88.8
     - 90.3
     - 92.9
     - 89.1
   * - droop.droop_lsb
     - at most 0.5
     - 0.0252
     - 0.0436
     - 0.0000
     - 0.0004
     - 0.0004
   * - droop.droop_4ms_lsb
     - at most 0.5 (stretch)
     - 0.1010
     - 0.1746
     - 0.0001
     - 0.0014
     - 0.0018
   * - droop.droop_8ms_lsb
     - none
     - 0.2020
     - 0.3492
     - 0.0002
     - 0.0028
     - 0.0036
   * - taps.dnl_lsb
     - none (no mismatch)
     - 0.00016
     - 0.00012
     - 0.00008
     - 0.00011
     - 0.00007
   * - taps.inl_lsb
     - none (no mismatch)
     - 0.00114
     - 0.00094
     - 0.00027
     - 0.00023
     - 0.00025
   * - headroom.sink_margin_c4_v
     - above 0
     - 0.080
     - 0.057
     - 0.071
     - 0.090
     - 0.059
   * - headroom.cascode_margin_c4_v
     - above 0
     - 0.239
     - 0.317
     - 0.513
     - 0.376
     - 0.439
   * - headroom.pair_vsd_c4_v
     - at least 0.12
     - 0.349
     - 0.228
     - 0.515
     - 0.409
     - 0.439
   * - headroom.tail_vsd_c63_v
     - at least 0.1
     - 0.563
     - 0.708
     - 0.796
     - 0.711
     - 0.712
   * - string_tree.tap_error_mv
     - none
     - 0.38
     - 0.49
     - 0.52
     - 0.38
     - 0.51
   * - string_tree.switch_to_park_ns
     - above 0
     - 2.10
     - 1.63
     - 1.27
     - 1.58
     - 1.58

The limits of the headroom and string_tree figures are design margins, not
rows. The smallest margin of the fold sinks over Vdsat is 57 mV, at the ff,
85 C, 1.6 V crossing, where the plan's fold node sat 10 mV from saturation
before the cascode bias was raised (see the failure note "The fold sinks sat
10 mV from saturation at fast_hot").
