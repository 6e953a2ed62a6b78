.. ------------------------------------------------------------------------------
.. design_review.rst   review findings on the plan and their closure
.. ------------------------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan was read against the specification by reviewers who had no part in
it, and each finding below was shown with a failing case. The plan was then
fixed, and no limit was eased. The first table gives each finding on the plan,
its severity, the fix, and the run that covers it. The results of sections 1
to 3 are those of the whole ``make check`` run (``signoff run`` on every
configuration) of the revision that last changed each row, with the hold core
simulated as its C-only extraction and the string, tree and drivers as
schematics. Sections 4 and 5 take their results from the ``make check`` run
of this revision, in which both cores are extracted, and the README carries
the current figure of every row. The headroom figures are from ``make
headroom``, which runs the hold core's schematic because it reads Vdsat by
device name.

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
     - Tail source-drain voltage at code 63, slow_cold: 0.359 V (at least
       0.1 V). settle.error_lsb at slow_cold: 0.0011 LSB. linearity.inl_lsb
       at slow_cold: 0.012 LSB.
   * - R2
     - Serious
     - With an NMOS mirror load the lvt pair is in triode at code 4 at
       fast_hot (drain 16 mV from source), so gain and offset collapse at the
       low codes.
     - The first stage is a folded cascode whose fold nodes sit near 0.2 V,
       set by IBIAS through a resistor to the cascode gates.
     - ``make headroom``, inl and function at fast_hot, phase margin at
       code 4.
     - Pair source-drain voltage at code 4: 0.270 V at fast_hot and 0.228 V
       at the crossing (at least 0.12 V). Phase margin at code 4: 87.5 deg at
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
     - aout_error_mv: 0.044 mV at tt, 0.21 mV at slow_cold, 0.28 mV at
       fast_hot. refresh_glitch_mv: 0.31 mV at tt, 0.22 mV at slow_cold,
       0.62 mV at fast_hot.
   * - R4
     - Serious
     - The absolute error budget left out the string term at three sigma and
       the offset of the first-stage NMOS devices, and summed to 18.4 to
       21.7 mV against 20 mV.
     - String units w = 0.69 um, first-stage NMOS devices of 16 um2, a
       degenerated PMOS mirror, an lvt pair of 40 um2 a side.
     - linearity at slow_cold over 10 mismatch seeds, and ``make offset``
       (the hold core over 30 seeds at slow_cold, section 3).
     - abs_error_mv: worst of 10 seeds 6.28 mV (at most 20).
       dnl_lsb: 0.045 LSB (at most 0.5, stretch 0.25). Amplifier offset
       over 30 seeds: 8.61 mV at three sigma (budget 10 mV).
   * - R5
     - Minor
     - Co-simulated linearity runs and faults on sampled rows would have
       taken a CI run to about 30 minutes.
     - The linearity deck drives EN, SAMPLE and SEL from bench sources in
       the sequencer's window timing, and faults aim at short benches.
     - A whole ``signoff run``, its wall clock recorded in the README.
     - A whole ``.ci/run`` on a clean clone, with its wall clock and the
       four planted faults, is recorded in the README.
   * - R6
     - Minor
     - A write inside the window that reset release opens restarts it without
       an EN edge, so HOLD read 20 us after the first EN edge was still
       climbing.
     - The startup deck writes code 63 at cycle 90, 29 cycles after reset
       release, and measures from the EN edge of that write's own window.
     - startup at every corner.
     - startup.error_lsb: 0.0008 LSB at tt, 0.0007 LSB at slow_cold,
       0.0014 LSB at fast_hot.
   * - R7
     - Minor
     - Droop was budgeted with the typical capacitance, and a switch of
       l = 0.5 um leaks about 11 pA at code 63, 0.59 LSB over 4.1 ms.
     - Droop is budgeted with 8.9 pF, and the switch and its dummy are drawn
       at l = 1 um.
     - droop at fast_hot at codes 4, 32 and 63.
     - droop_lsb: 0.064 LSB over 1.024 ms, droop_4ms_lsb: 0.251 LSB over
       4 ms (at most 0.5 both), on the extracted core.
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
     - settle.error_lsb 0.0011 LSB at slow_cold, startup.error_lsb at most
       0.0014 LSB, final_drift_lsb 0 in every run.

2. Review of the schematic revision
-----------------------------------

The schematic revision was reviewed on a clean clone at every corner, with
held-out cases beside the rows. The table gives its findings in the same form.
L2, L6, L7 and L9 were closed with the sequencer's rework, the noise run and
the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 22 18 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - L1
     - Serious
     - After a full-scale write HOLD passed its new value by 110 to 171 mV
       (761 mV against 590.6 mV at tt), and undershot code 4 by 12.7 mV.
       The closing switch put the old charge on AOUT, the Miller capacitor
       pulled STAGE1 to ground, and the output stage slewed at its 6 uA limit
       while the first stage recovered.
     - A resistor of about 100 kohm between AOUT and the switch
       (wh_hold_switch) bounds the current of a full-scale step to what the
       output stage supplies, so the loop stays linear. Two changes inside
       the amplifier were tried first and left out. The failure note "HOLD
       overshot its new value by up to 175 mV after a full-scale write"
       records the three attempts.
     - function at every corner: write_overshoot_mv, bounded to 1 LSB by the
       project row write_overshoot; settle at slow_cold.
     - write_overshoot_mv: 0.16 mV at tt, 0.20 mV at slow_cold, 0.23 mV at
       fast_hot (at most 9.375). settle.error_lsb: 0.0011 LSB.
   * - L2
     - Serious
     - The sequencer takes code_we as a level and samples its host inputs
       with no synchroniser, so a stuck strobe keeps the window open and a
       write near a clock edge can load part of a code.
     - The sequencer has a two-flop reset synchroniser (asserted
       asynchronously), a two-flop synchroniser on code_we with rising-edge
       detection, and a holding register. A strobe held high is one write.
     - The logic bench: the sequencer bench in Verilator around the model,
       and the reset test in Icarus.
     - logic.failures: 0, including a strobe held high, strobes during and
       right after reset and writes closer than a window.
       logic.reset_unknowns: 0.
   * - L3
     - Minor
     - The fold sinks were 10 mV from saturation at fast_hot and at the ff,
       85 C, 1.6 V crossing.
     - XRCASC is 300 kohm instead of 150 kohm, which lifts the fold nodes by
       about 30 mV. ``make headroom`` prints the sink and cascode margins
       over Vdsat.
     - ``make headroom`` and ``make crossings``.
     - Sink margin 0.060 V at fast_hot, 0.057 V at the ff, 85 C, 1.6 V
       crossing, 0.089 V at slow_cold. Cascode margin 0.091 V at slow_cold.
   * - L4
     - Minor
     - Stability was judged with the switch closed only, while the amplifier
       drives its own output node alone for the 6 us before SAMPLE rises.
     - The stability bench also breaks the loop with the switch open, at
       codes 4 and 63.
     - stability at every corner: phase_margin_open_deg, bounded to 55 deg
       by the project row stability_open.
     - phase_margin_open_deg: 90.8 deg at tt, 94.2 deg at slow_cold,
       88.5 deg at fast_hot.
   * - L5
     - Minor
     - The current bench's idle average ended on the next window's EN edge,
       so idle_na read 2.47 nA at fast_hot against 0.80 nA.
     - The idle average ends 1 us before that edge.
     - current at tt.
     - idle_na: 0.259 nA at tt. average_ua: 0.259 uA.
   * - L6
     - Minor
     - There is no noise estimate (144 uV rms on HOLD from .noise at tt,
       code 63, against 20 uV of kT/C on 10 pF).
     - The datasheet, section 7, carries the sampled noise on HOLD as an
       estimate from .noise, beside kT/C.
     - ``make noise`` (benches/noise.sp at tt, extracted hold core).
     - 63.8 uV rms at code 63 and 60.9 uV rms at code 4, 1 Hz to 100 MHz,
       against 20.4 uV of kT/C.
   * - L7
     - Minor
     - Reset moves the regulator's target to RESET_CODE (0, 2.4 mV held).
     - The datasheet (section 3.3) states it, and RESET_CODE stays a
       parameter of wh_sequencer.
     - The reset test (RESET_CODE 0, 21 and 42) and the logic bench, which
       checks SEL against RESET_CODE after every reset.
     - logic.reset_unknowns: 0. logic.failures: 0.
   * - L8
     - Minor
     - The output device is in triode at code 4 while its comment said that
       it keeps some gain.
     - The comment now says that the device is in triode there and that the
       loop gain comes from the first stage.
     - stability: dc_gain_c4_db.
     - dc_gain_c4_db: 63.3 dB at tt, 67.8 dB at slow_cold, 58.6 dB at
       fast_hot.
   * - L9
     - Minor
     - During a supply ramp HOLD rises to 11 to 22 mV before the first
       window, through the regulator gate's coupling.
     - The datasheet (section 3.4) states it.
     - startup at every corner.
     - startup.error_lsb at most 0.0014 LSB (fast_hot).

3. Review of the changed plan
-----------------------------

One reviewer who had no part in the plan read the specification and the
changed plan, and worked cases through the new write path, the overshoot
figure, the drawn core's configuration and the current budget. The table
gives the findings. C1, C2 and C3 were closed with the reworked sequencer and
its flow.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 22 18 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - C1
     - Serious
     - The code could change before it was taken, so SEL could load a mix of
       old and new bits and refresh it every period.
     - The code is taken into a holding register at the edge that detects
       the synchronised strobe, SEL is loaded one edge later, and the host
       keeps the code stable while code_we is high.
     - The logic bench: the code changed exactly where code_we falls, and a
       strobe on the third cycle after reset release.
     - logic.failures: 0. Write latency 3 to 4 cycles.
   * - C2
     - Serious
     - A strobe shorter than a clock cycle could be lost with no sign.
     - code_we must be high for 4 cycles and low for 2 (datasheet, section
       3.2), and the whole-circuit benches' strobes are 4 cycles long.
     - The logic bench at the minimum widths, and every whole-circuit bench
       at every corner.
     - logic.failures: 0. Every row of the whole circuit met with 4-cycle
       strobes.
   * - C3
     - Serious
     - The sequencer's flip-flops draw about 0.55 uA at 1 MHz, and nothing
       bounded the sum with the analog average.
     - Five flops run on the free clock and the rest behind two
       sky130_fd_sc_hd__dlclkp cells. The flow bench estimates the
       sequencer's current, the project row sequencer_current bounds it to
       0.3 uA, and the goal ip_current_ua bounds the sum to 1.2 uA. The
       project row analog_average keeps the analog share at or below
       0.35 uA.
     - The flow bench's power report; current at tt.
     - sequencer_current: 0.364 uA, missed after three recorded attempts and
       pending (failure note on the sequencer's current). Sum: 0.624 uA
       (at most 1.2). average_ua: 0.259 uA.
   * - C4
     - Serious
     - The write figures were tied to the wrong events: a write while SAMPLE
       was high read 553 mV of held error, and an overshoot taken from the
       codes misread a window cut short.
     - The held-error span of a write, and of a reset, ends at the fall of
       SAMPLE in its own new window. The overshoot runs from the first rise
       of SAMPLE after the strobe to the next fall, takes its direction from
       HOLD at that rise, judges both sides under 1 LSB and is measured
       against HOLD at that fall. The function run adds a write while SAMPLE
       is high, a write of the code already held and a reset inside a
       window.
     - function at every corner; tests/test_function_figures.py.
     - held_error_mv: 2.28 mV at tt, 2.06 mV at slow_cold, 2.46 mV at
       fast_hot, through 5 writes and 2 resets.
   * - C5
     - Minor
     - An asynchronous reset drops SAMPLE and EN together, and the park
       device (one inverter from EN) could turn on before the switch (two
       inverters from SAMPLE) opened.
     - wh_drivers drives the amplifier's enable from NOR(EN, SW), so the
       park device stays off until SW has fallen. The string footer still
       follows EN, so the tap moves for the 2 ns before the switch opens.
       The sequencer holds SAMPLE low from the edge that detects a write.
     - string_tree (switch_to_park_ns), function's reset at every corner, and
       the logic bench's writes at window cycles 5, 6, 18, 19, 23, 24 and
       1023.
     - switch_to_park_ns: 1.59 ns at tt, 2.71 ns at slow_cold, 1.20 ns at
       fast_hot (schematic drivers). The reset at code 63 moved HOLD by
       -0.096 mV at fast_hot. logic.failures: 0.

4. Review of the drawn-core revision
------------------------------------

The revision with the drawn hold core, the model, the sequencer's bench and
flow, and the datasheet was rerun on a clean clone and read, with held-out
cases beside the rows. The table gives its findings. D4 and D5 belong to the
assembly of the whole macro and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 22 18 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - D1
     - Serious
     - ngspice puts gmin (1e-12 S) across every junction, three of them on
       HOLD, so 98% of the droop at tt and a third of it at fast_hot was the
       simulator's conductance. The model's droop rate and the datasheet's
       16 ms curve inherited it, and the deck's comment gave figures that no
       run reproduced.
     - The droop deck and the model's hold-core block run set gmin to
       1e-15 S. The droop deck prints the droop at 1.024, 2.048, 4.096 and
       8.192 ms at codes 4, 32 and 63, and its comment and the datasheet
       (section 7.1) are corrected.
     - droop at fast_hot (sign-off) and at tt (``signoff sim``); the model
       bench.
     - droop_lsb 0.044 LSB at fast_hot (0.064 LSB with the default gmin),
       droop_8ms_lsb 0.349 LSB, 0.0004 LSB over 1.024 ms at tt. The model's
       droop over 16 ms at tt is 0.0064 LSB (0.30 LSB before).
   * - D2
     - Serious
     - The bench's gate load was a PMOS with drain, source and well on the
       supply, so its whole gate capacitance (0.12 to 0.14 pF) coupled the
       supply onto HOLD. A step from 1.95 V to 1.6 V moved HOLD by 0.56 LSB
       at fast_hot, and no row saw it.
     - wh_gate_load is the regulator's input stage as it sits in an error
       amplifier, a pfet_01v8_lvt with source and well on a 500 nA tail and
       its drain on an NMOS diode, on VREG in every bench. The supply_step
       bench steps VDD and VREG from 1.95 V to 1.6 V and back during a hold,
       and the project row supply_step bounds the move to 0.5 LSB.
     - supply_step at every corner; stability for the load's capacitance.
     - supply_step_mv: 0.136 mV at tt, 0.126 mV at slow_cold, 0.154 mV at
       fast_hot (at most 4.6875). The load presents 0.4 to 9.9 fF on HOLD. The old
       load in the same bench moved HOLD by 6.03 mV at fast_hot (schematic
       run). The failure note on the gate load records two first cuts.
   * - D3
     - Minor
     - The stability deck broke the loop at FB through 1 GH and drove FB
       through 1 F, so AOUT lost the gate capacitance of the FB half of the
       pair.
     - The loop stays closed through a 0 V source and a current source at
       FB, and two AC runs are combined by Tian's method, so AOUT keeps
       every load.
     - stability at every corner.
     - phase_margin_deg 87.7 deg and phase_margin_open_deg 88.8 deg at
       fast_hot (87.5 and 88.5 deg with the broken loop).
   * - D4
     - Minor
     - HOLD's metal4 link crosses SWB's metal2 at the SWB port (0.42 fF,
       75 uV a swing), and the top plates have no metal5 over them.
     - A metal5 VSS shield over the hold capacitor and SWB brought in away
       from HOLD, at the assembly of the macro.
     - The hold core's extraction.
     - Not built yet.
   * - D5
     - Minor
     - 30% of the hold core lies outside every subcell, and its script holds
       a second set of helpers under another coordinate convention.
     - One set of helpers, table-driven routes and the switch turned into
       the empty block, at the assembly of the macro.
     - DRC, LVS and droop of the hold core.
     - Not built yet. The general drawing procedures now sit in
       layout/wh_draw.tcl, which both core scripts source, and the hold core
       builds the same GDS.
   * - D6
     - Minor
     - Magic counts metal4 over metal3 inside a MIM as wiring, so the
       Miller capacitor gains 4.4% and HOLD about 1%.
     - The datasheet (section 7.1) states that the extracted droop is about
       1% optimistic.
     - None needed.
     - Stated.
   * - D7
     - Minor
     - Four statements of the datasheet were wrong: the sink and mirror
       rows, the start of a restarted window, what a strobe of 1 to 3 cycles
       does, and which of two close writes wins.
     - The datasheet (sections 3.1, 3.2 and 11) says what the runs showed.
     - The held-out runs of this review for the last two.
     - Corrected.
   * - D8
     - Minor
     - No bench wrote a lower code inside a running window, where AOUT
       starts at the old tap and must come down by up to 553 mV in the six
       cycles before SAMPLE.
     - The function run writes code 63 and then code 4 while code 63
       samples, at every corner.
     - function at every corner: aout_error_mv and the held error.
     - |AOUT - tap| when that window samples: 0.03 mV at tt, 0.21 mV at
       slow_cold and 0.28 mV at fast_hot, the worst of the run at both
       extremes (at most 4.69 mV).

5. Review of the plan beyond the specification
----------------------------------------------

One reviewer who had no part in the plan read the specification and the whole
plan with its sections on the select core, droop and supply, the modes, the
sequencer's current and the second channel, and worked cases through them by
hand. The table gives the findings. P5 belongs to the second channel and is
not built yet. The results of P1, P2, P3 and P6 are those of the logic and
flow benches of the revision with the refresh modes.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 22 18 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - P1
     - Serious
     - An edge catcher that stops the synchroniser once a write is taken
       never sees the strobe fall, so of strobes 4 cycles high and 2 low
       every second write is lost.
     - The synchroniser samples the level of code_we and stays clocked until
       its stages and the previous value read 0 and the catcher is cleared.
     - The sequencer bench at the minimum widths and with writes from an
       unrelated host clock.
     - The synchroniser is clocked from the caught edge until the catcher's
       clear has been released and one more edge has sampled code_we, so a
       glitch costs three clocked edges. The logic bench, with 50 writes from
       a 7.3 MHz host clock at minimum widths and gaps, printed no failure.
   * - P2
     - Serious
     - A catcher cleared by reset loses a strobe still high at release, and
       one left alone writes a strobe that ended during reset.
     - Reset clears the catcher, and the synchroniser is clocked through
       reset and three edges after release.
     - The two reset cases of the sequencer bench.
     - Both reset cases pass in the logic bench (no failure).
   * - P3
     - Serious
     - Of the sequencer's 655.9 nW, 404.6 nW lies outside the five
       free-running flops, so the first two clocking changes leave about
       0.27 uA.
     - A target of 0.25 uA and a third change, the free clock reaching its
       sinks with at most one buffer.
     - The flow bench's current and its split.
     - The free clock reaches one counter stage and one clock gate with no
       buffer. The flow bench printed 0.175 uA (sequencer_current and
       sequencer_current_low met). sequencer_current stays pending at 0.364 uA.
   * - P4
     - Serious
     - Once the select core is drawn, the model's block runs simulate its
       extraction, so a fault that narrows a string unit in the schematic
       alone no longer moves model_dnl.
     - The fault narrows unit 40 in layout/wh_select_core.tcl and
       spice/wh_string.sp together and rebuilds the layout.
     - The fault run of the whole IP's configuration.
     - Caught by model_dnl at 1.04 LSB (at most 0.5).
   * - P5
     - Serious
     - Refreshing both channels in one window lengthens it to about 43
       cycles and draws about 0.47 uA against the analog budget of 0.35 uA.
     - Periodic windows alternate between the channels.
     - The current bench of the two-channel step.
     - Not built yet.
   * - P6
     - Minor
     - A synchronous load reaches only the first stage of a ripple divider,
       so a restarted window would start at cycle 4 or 6.
     - load clears the ripple stages asynchronously, timed by recovery and
       removal checks.
     - The sequencer bench's restarts at every prescaler state.
     - The whole period counter is a ripple counter cleared by a restart flop
       on the falling edge, with about 498 ns of recovery and removal margin.
       Restarts from every state of its five lowest stages pass in the logic
       bench.

6. Review of the select-core revision and of the plan for the wake-up and the macro
------------------------------------------------------------------------------------

The select-core revision was rerun on a clean clone and read, and one more
reviewer then read the specification with the changed plan for the wake-up
and the macro. The table gives both sets of findings. E1, E3 to E7, Q3, Q4 and
Q6 belong to the assembled macro and are not built yet. The results of E2, Q1,
Q2 and Q5 are those of single-corner runs of this revision on the extracted
cores (``signoff sim signoff/windowhold_dac.toml BENCH --corner CORNER``) and
of the flow bench.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 22 18 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - E1
     - Serious
     - HOLD's top plate is open to metal5 of the level above, which couples
       about 336 fF under full cover.
     - A metal5 shield on VSS over HOLD, an abstract that gives it, and an
       aggressor bench.
     - The aggressor bench of the macro and the lef check.
     - Not built yet.
   * - E2
     - Serious
     - AOUT rises to 0.58 to 0.63 V about 1 us after EN at every code and
       arrives at code 0 only 3.76 us after EN at slow_cold.
     - The amplifier wakes without the excursion, monotonically from VSS.
     - The wakeup bench at every corner, the modes run.
     - Open. The wakeup bench reproduces it on the whole circuit (698 mV at
       code 0, arrival 3.66 us, slow_cold). The cause is the amplifier's own
       wake, not TAP. Three schematic attempts are recorded in the failure
       note on the wake-up, and wakeup_peak, wakeup_arrival and
       modes_wakeup_peak are on the pending list.
   * - E3 to E7
     - Minor
     - Supply-coupling assumptions, three wrong netlist statements, a second
       helper set in the hold core's script, sizes without a reason, and the
       overlap of a tree level's select lines.
     - Repaired in the documents, netlists and layout script at the macro
       assembly.
     - None needed, and DRC, LVS and the rows of the hold core for E5.
     - Not built yet.
   * - Q1
     - Serious
     - An amplifier-only bench with a tap from a source cannot show the tap's
       own start.
     - The wakeup bench runs the whole circuit with both extracted cores, the
       real reference through 200 ohm and EN.
     - The wakeup bench, the modes run.
     - Built. TAP leaves VREF within 0.1 us of EN at every code, so the
       excursion is the amplifier's.
   * - Q2
     - Serious
     - A wake of 1 us and a slew of 0.3 V/us leave no room in a 3 us arrival.
     - A wake within 0.7 us and a slew of at least 0.5 V/us at slow_cold, an
       arrival row of 3.5 us, and both stability rows rerun at the new
       unity-gain frequency.
     - The wakeup bench, the stability rows.
     - Open with E2. The landed amplifier wakes in about 0.85 us and is
       unchanged, so its stability rows stand.
   * - Q3, Q4, Q6
     - Serious, minor
     - The shield left HOLD's route and the Miller capacitor open; the model
       would be compared with a netlist that exists nowhere; the macro must
       draw the tie of FB to AOUT.
     - Section 8.5 of the plan.
     - The aggressor bench, model_agreement and the macro's LVS.
     - Not built yet.
   * - Q5
     - Serious
     - The modes step would have revised the 0.3 uA row.
     - The 0.3 uA row stays and sequencer_current_low holds 0.25 uA.
     - The flow bench.
     - Both rows met at 0.175 uA.
   * - Q7
     - Minor
     - aout_error leaves out the codes below 4.
     - The modes run prints the wake-up's peak and arrival in every window.
     - The modes run.
     - Built. The code-0 window shows the excursion of E2.
   * - Q8
     - Minor
     - The modes run is the longest bench.
     - The mode fault is aimed at the logic bench.
     - CI's wall clock.
     - The modes run takes about 5 minutes a corner on the extracted cores.

7. Review of the modes plan
---------------------------

One reviewer who had no part in the plan read the specification and the plan
with its concrete short window (EN 0 to 12, SAMPLE 4 to 8 as first planned), the new mode
inputs, the 12-bit co-simulation vector and the low-current clocking, and
worked cases through them by hand and with behavioural models of its own. The
table gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 22 18 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - M1
     - Serious
     - A follower with 55 degrees of margin rings 1 to 2 LSB above the tap
       after slewing, so a design that meets every stability row can still
       fail the wake-up peak.
     - The peak is bounded directly on the whole circuit by wakeup_peak and
       modes_wakeup_peak, rather than by a higher margin floor.
     - The wakeup bench and the modes run.
     - The landed amplifier has 88 to 95 degrees. Its peak fails through E2.
   * - M2
     - Serious
     - Counting every period's spacing in the whole circuit would take about
       77 minutes a corner.
     - The logic bench counts every period and both window lengths exactly,
       and the modes run holds the 1024-cycle short mode.
     - The logic bench, CI's wall clock.
     - Built. The logic bench counts 2 to 19 spacings in each of the eight
       modes.
   * - M3
     - Serious
     - The 8192-cycle period is allowed on a droop figure that a 4.1 ms deck
       cannot print.
     - The droop deck holds 8.2 ms, and rows droop_2ms, droop_4ms and
       droop_8ms hold each allowed period at fast_hot.
     - The droop bench at fast_hot.
     - Built. 0.349 LSB over 8.192 ms in the last sign-off run.
   * - M4
     - Serious
     - A catcher whose clear flop stops with the synchroniser can stay held
       in clear after a glitch, or lose a strobe that rises at the second
       gated edge.
     - The synchroniser stays clocked one edge after the clear is released.
     - The logic bench's glitch cases, each followed by a write.
     - Built. A glitch costs three edges, and the write after it is taken.
   * - M5
     - Minor
     - A 5 ns glitch across a clock edge is sampled as a write.
     - The datasheet states it (section 3.2).
     - None needed.
     - Stated.
   * - M6
     - Minor
     - The name short is a C++ keyword, and Verilator warns under -Wall.
     - The benches' build shows no warning, and the name is kept.
     - The co-simulation and logic bench builds.
     - Both build.
   * - M7
     - Minor
     - The elaboration checks could pass a short window whose SAMPLE falls
       only 2 cycles before EN.
     - The full window's checks apply to the short parameters too.
     - Elaboration of wh_sequencer.
     - Built.
   * - M8
     - Minor
     - Writes at the interface's maximum rate restart every window before
       SAMPLE rises.
     - The datasheet states that a write is sampled only if the next write
       rises at least 22 cycles later.
     - None needed.
     - Stated in section 3.2 of the datasheet.
   * - M9
     - Minor
     - A write detected at the edge where EN falls parks the amplifier for
       one or two cycles only.
     - The wake from such a short park is part of E2's repair.
     - A wakeup case with a one-cycle park, with E2.
     - Open with E2.
   * - M10
     - Minor
     - The peak and arrival count the amplifier's static offset.
     - None. The rows are judged at nominal, where the systematic offset is
       below 0.3 mV, and the datasheet states that the offset adds under
       mismatch.
     - None needed.
     - Stated.
   * - M11
     - Minor
     - The ripple clear's alignment and the counter's reset were left open.
     - The clear is released on the falling edge after the window-start
       edge, and reset holds it.
     - The logic bench's spacing and restart cases, the reset test.
     - Built. No failure and no unknown output.

8. Runs behind the tables
-------------------------

The headroom figures were printed by ``make headroom`` on the hold core's
schematic, and a rerun on this revision, with the regulator's input stage as
the gate load, printed the same figures. Those of the tail and the pair are plain source-drain voltages,
and those of the sinks and cascodes are drain-source voltages less Vdsat.

The following table gives the margins that ``make headroom`` printed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail, code 63 (V)
     - Pair, code 4 (V)
     - Sink over Vdsat (V)
     - Cascode over Vdsat (V)
     - Follower error, code 4 / 63 (mV)
   * - slow_cold
     - 0.359
     - 0.593
     - 0.088
     - 0.088
     - 0.21 / 0.19
   * - fast_hot
     - 1.004
     - 0.270
     - 0.060
     - 0.665
     - 0.25 / 0.26
   * - ff, 85 C, 1.6 V
     - 0.708
     - 0.228
     - 0.056
     - 0.315
     - 0.01 / 0.03

The error terms of the hold core were taken over 30 mismatch seeds at
slow_cold by ``make offset`` (the offset bench, one window at codes 4, 32 and
63 from an empty hold capacitor, on the extracted hold core) and compared with the
budget of R4. The offset is AOUT less the tap just before SAMPLE falls, the
settling residual is HOLD less AOUT there, and the injection is the step of
HOLD once the switch has opened and the amplifier is parked. Each term is
pooled over the three codes. The following table gives what the run printed,
in mV.

.. list-table::
   :header-rows: 1

   * - Term
     - Mean
     - Sigma
     - Worst
     - Judged as
     - Budget
   * - Amplifier offset
     - -0.173
     - 2.749
     - 6.751
     - 8.419 (mean and three sigma)
     - 10
   * - Charge injection
     - -0.098
     - 0.074
     - -0.182
     - 0.182 (worst)
     - 1
   * - Settling residual
     - -0.011
     - 0.011
     - -0.029
     - 0.029 (worst)
     - 1

Every term is within its budget. The offset uses 84% of its share, which
leaves the absolute error (6.40 mV worst of the 10 linearity seeds) well inside
20 mV because the string, footer and injection terms are far below theirs.
