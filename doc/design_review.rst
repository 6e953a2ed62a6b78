.. ------------------------------------------------------------------------------
.. design_review.rst   review findings on the plan and their closure
.. ------------------------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan was read against the specification by reviewers who had no part in
it, and each finding below was shown with a failing case. The plan was then
fixed, and no limit was eased. The table gives each finding, its severity, the
fix, and the run that covers it. All figures in the table are from schematic
runs (transistors with estimated wire loads), made with
``signoff sim signoff/windowhold_dac.toml BENCH --corner CORNER`` on the
netlists of this revision. Nothing is extracted yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 22 18 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - R1
     - Serious
     - A pfet_01v8 pair needs about 1.11 V of source-gate voltage at ss,
       -40 C, so at code 63 its source would sit above the 1.6 V supply and
       codes above about 40 would be lost at slow_cold.
     - The pair is pfet_01v8_lvt, w/l 40/1 per side as two 20/1 units, with
       its n-well on VDD.
     - ``make headroom`` (codes 4 and 63 at slow_cold, fast_hot and the ff,
       85 C, 1.6 V crossing), then settle and linearity at slow_cold.
     - Tail source-drain voltage at code 63, slow_cold: 0.360 V (at least
       0.1 V). settle.error_lsb at slow_cold: 0.0008 LSB. linearity.inl_lsb
       at slow_cold: 0.0017 LSB.
   * - R2
     - Serious
     - With an NMOS mirror load the lvt pair is in triode at code 4 at
       fast_hot (drain 16 mV from source), so gain and offset collapse at the
       low codes.
     - The first stage is a folded cascode whose fold nodes sit near 0.15 V,
       set by IBIAS through a resistor to the cascode gates.
     - ``make headroom``, inl and function at fast_hot, phase margin at
       code 4.
     - Pair source-drain voltage at code 4: 0.317 V at fast_hot and 0.274 V
       at the crossing (at least 0.12 V). Phase margin at code 4: 82.2 deg at
       fast_hot.
   * - R3
     - Serious
     - AOUT is parked at VSS between windows and the amplifier slews up when
       EN rises. Closing the switch at cycle 4 would pull HOLD by up to
       0.4 V in every periodic refresh, which the value held at cycle 19 does
       not show.
     - The window budget starts from the parked state, slew is at least
       0.3 V/us, SAMPLE rises at cycle 6, and the function bench judges HOLD
       over the whole run, refreshes included.
     - function bench at every corner: aout_error_mv and refresh_glitch_mv,
       bounded to half an LSB (4.69 mV) by the rows aout_error and
       refresh_glitch of the project's own configuration.
     - aout_error_mv: 0.08 mV at tt, 0.32 mV at slow_cold, 0.47 mV at fast_hot. refresh_glitch_mv: 0.18 mV at tt, 0.16 mV at slow_cold, 0.50 mV at fast_hot.
   * - R4
     - Serious
     - The absolute error budget left out the string term at three sigma and
       the offset of the first-stage NMOS devices, and summed to 18.4 to
       21.7 mV against 20 mV.
     - String units w = 0.69 um, first-stage NMOS devices of 16 um2, a
       degenerated PMOS mirror, an lvt pair of 40 um2 a side.
     - linearity at slow_cold over 10 mismatch seeds.
     - abs_error_mv: worst of 10 seeds 5.02 mV (at most 20).
       dnl_lsb: 0.034 LSB (at most 0.5, stretch 0.25).
   * - R5
     - Minor
     - Co-simulated linearity runs and faults on sampled rows would have
       taken a CI run to about 30 minutes.
     - The linearity deck drives EN, SAMPLE and SEL from bench sources in
       the sequencer's window timing, and faults aim at short benches.
     - A whole ``signoff run``, its wall clock recorded in the README.
     - A whole ``.ci/run`` on a clean clone took 276 s of wall clock on
       8 cores, 266 s of it in the spec check. No fault is planted yet.
   * - R6
     - Minor
     - A write inside the window that reset release opens restarts it without
       an EN edge, so HOLD read 20 us after the first EN edge was still
       climbing.
     - The startup deck writes code 63 at cycle 90, 29 cycles after reset
       release, and measures from the EN edge of that write's own window.
     - startup at every corner.
     - startup.error_lsb: 0.0011 LSB at tt, 0.0008 LSB at slow_cold, 0.0012 LSB at fast_hot.
   * - R7
     - Minor
     - Droop was budgeted with the typical capacitance, and a switch of
       l = 0.5 um leaks about 11 pA at code 63, 0.59 LSB over 4.1 ms.
     - Droop is budgeted with 8.9 pF, and the switch and its dummy are drawn
       at l = 1 um.
     - droop at fast_hot at codes 4, 32 and 63.
     - droop_lsb: 0.053 LSB over 1.024 ms, droop_4ms_lsb: 0.207 LSB over
       4 ms (at most 0.5 both).
   * - S1
     - Serious
     - The settle and startup rows read HOLD 20 us after enable, 1 us after
       the switch opened. Taking "final" from the same held node compares the
       frozen value with itself, so an amplifier that had reached only
       575.6 mV of 590.6 mV, or a bias that never started, would pass.
     - The final value comes from a second copy of the IP on supplies of its
       own, at the same corner, with EN and SAMPLE kept high at code 63 and no
       supply ramp. Its drift over its last 20 us is printed as
       final_drift_lsb and bounded to 0.05 LSB by the rows
       settle_final_drift and startup_final_drift of the project's own
       configuration.
     - settle at slow_cold, startup at every corner.
     - settle.error_lsb 0.0008 LSB at slow_cold, startup.error_lsb at most
       0.0012 LSB, final_drift_lsb 0 in every run.

2. Runs behind the table
------------------------

The headroom figures were printed by ``make headroom`` and are plain
source-drain voltages. The tail's saturation voltage at code 63, slow_cold is
0.084 V and the pair's at the crossing is 0.060 V, both from an operating point
of the same netlist.

The following table gives the margins that ``make headroom`` printed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail, code 63 (V)
     - Pair, code 4 (V)
     - Cascode, code 4 (V)
     - Follower error, code 4 / 63 (mV)
   * - slow_cold
     - 0.360
     - 0.649
     - 0.197
     - 0.32 / 0.31
   * - fast_hot
     - 1.005
     - 0.317
     - 0.785
     - 0.43 / 0.47
   * - ff, 85 C, 1.6 V
     - 0.708
     - 0.274
     - 0.436
     - 0.03 / 0.07
