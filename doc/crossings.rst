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
them, outside CI: the string with its tree and drivers (string_tree), the hold
core (stability, droop and headroom) and the whole circuit with its sequencer
(function). The hold core is its C-only extraction in every bench but
headroom, which reads Vdsat by device name and therefore runs on the
schematic.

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
main figures of one run of ``make crossings`` on this revision. Every figure
that the run printed, met or not, is in crossings_figures.csv beside this
page, which scripts/crossings_record.py writes from the same runs.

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
     - 3.05
     - 2.71
     - 1.54
     - 2.42
     - 2.16
   * - function.write_overshoot_mv
     - at most 9.375
     - 0.14
     - 0.15
     - 0.24
     - 0.16
     - 0.19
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
     - 0.59
     - 0.41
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
     - 90.6
     - 87.5
     - 89.2
     - 91.9
     - 87.9
   * - stability.phase_margin_open_deg
     - at least 55
     - 91.4
     - 88.5
     - 90.0
     - 92.6
     - 88.8
   * - droop.droop_lsb
     - at most 0.5
     - 0.042
     - 0.064
     - 0.021
     - 0.017
     - 0.022
   * - droop.droop_4ms_lsb
     - at most 0.5 (stretch)
     - 0.164
     - 0.252
     - 0.083
     - 0.067
     - 0.085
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
     - 1.65
     - 1.29
     - 1.59
     - 1.59

The limits of the headroom and string_tree figures are design margins, not
rows. The smallest margin of the fold sinks over Vdsat is 57 mV, at the ff,
85 C, 1.6 V crossing, where the plan's fold node sat 10 mV from saturation
before the cascode bias was raised (see the failure note "The fold sinks sat
10 mV from saturation at fast_hot").
