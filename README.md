# windowhold_dac

windowhold_dac is a 6-bit setpoint DAC for the standby rail of a power-management chip on SKY130. It holds the feedback target of a standby regulator on a 10 pF MIM capacitor and refreshes it in short windows, so that the string, the amplifier and the bias are off for all but 24 us of every 1024 us. Between windows the capacitor alone drives the gate of the regulator's error amplifier. The average current is at most 1.2 uA, and one LSB is 9.375 mV (vref 0.6 V / 64).

A 64-unit res_high_po string divides the reference, a six-level NMOS tree selects the tap, and a two-stage Miller amplifier with a folded-cascode lvt PMOS input stage buffers it onto the hold capacitor through a 100 kohm series resistor and an nfet_01v8 switch with a half-size dummy. The resistor bounds the current that a code write asks of the amplifier, so the loop stays linear and HOLD does not overshoot its new value. A SystemVerilog sequencer, clocked at 1 MHz, opens a window every 1024 cycles and at once on a code write. It synchronises its host inputs, clocks all but five of its flops through the kit's clock-gating cells, and goes through the stock OpenROAD flow. A real-number SystemVerilog model takes its parameters from block runs at the corner and is compared with the transistors. The design is drawn as two cores in Magic from the kit's device generators, and every bench simulates their extractions. The select core holds the string, the tree and the drivers (149.0 um x 52.7 um), and the hold core holds the refresh amplifier, the switch and the hold capacitor (135.9 um x 110.8 um). The technique follows the refreshed wordline reference of the thesis on faster flash reads by a sampled and held wordline reference (sections 2.1.2 and 2.1.3).

```
 vref 0.6 V --200R--+ VREF
                    |
 +------------------+-------------------------+        +-----------------------------------+
 | wh_select_core (drawn)                     |  TAP   | wh_hold_core (drawn)              |
 |  wh_string ==T0..T63==> wh_tree -----------|------->|  wh_refresh_amp --AOUT--+-- FB    |
 |  64 x R, footer         6-level            |        |   (EN, IBIAS)           |         |
 |      ^ EN_STR             ^ S, SB          | EN_AMP |                  wh_hold_switch   |
 |      +--- wh_drivers -----+                |------->|                  (100k, SW, SWB)  |
 |                                            | SW,SWB |                         |         |
 |                                            |------->|                  wh_hold_cap  HOLD ---> gate load
 +--------------------------------------------+        +-----------------------------------+
                    ^ EN, SAMPLE, SEL[5:0]
              +-----+-----------+
 clk 1 MHz -->| wh_sequencer    |<-- rst_n, code[5:0], code_we
              +-----------------+
```

## 1. Results

Every figure below was printed by the `make check` run of this revision (`signoff run` on the three configurations in signoff/). Both cores are drawn, and every analog bench simulates their C-only extractions, with estimated wire loads only on the five nets between them (TAP, EN_AMP, ENB_AMP, SW, SWB). The source "extracted cores" means both. The datasheet, doc/datasheet.rst, gives the electrical characteristics with the margin of every row. The following table gives each row with its worst corner.

| Row | Limit | Result | Corner | Bench | Source |
|---|---|---|---|---|---|
| dnl | at most 0.5 LSB | 0.041 LSB, worst of 10 seeds | slow_cold | linearity | extracted cores |
| inl | at most 1 LSB | 0.015 LSB | worst of three (tt) | linearity | extracted cores |
| abs_error | at most 20 mV | 6.40 mV, worst of 10 seeds | slow_cold | linearity | extracted cores |
| settle | at most 0.5 LSB | 0.0009 LSB | slow_cold | settle | extracted cores |
| droop | at most 0.5 LSB | 0.044 LSB over 1.024 ms | fast_hot | droop | extracted hold core alone |
| phase_margin | at least 55 deg | 87.7 deg (code 4) | worst of three (fast_hot) | stability | extracted hold core alone |
| average_current | at most 1.2 uA | 0.259 uA | tt | current | extracted cores |
| model_agreement | at most 2 mV | 0.016 mV at eight codes | tt | model | model against extracted cores |
| dnl_stretch | at most 0.25 LSB | 0.041 LSB | slow_cold | linearity | extracted cores |
| droop_stretch | at most 0.5 LSB | 0.175 LSB over 4.096 ms | fast_hot | droop | extracted hold core alone |
| function_typical | at most 20 mV | 2.26 mV | tt | function | extracted cores |
| function_corners | at most 20 mV | 2.43 mV | worst of three (fast_hot) | function | extracted cores |
| sample_lead | at least 4 us | 5.00 us | every corner | function | extracted cores |
| refresh_period | 1023.5 to 1024.5 us | 1024.0 us | every corner | function | extracted cores |
| startup | at most 0.5 LSB | 0.0029 LSB | worst of three (fast_hot) | startup | extracted cores |
| logic_bench | 0 | 0 failed checks | once | logic | RTL with the model |
| logic_reset | 0 | 0 unknown outputs | once | logic | RTL |
| flow_violations | 0 | 0 | once | flow | routed netlist |
| slack_slow | at least 0 ns | 0.258 ns (hold) | slow Liberty, 5% derate | flow | routed netlist |
| slack_fast | at least 0 ns | 0.133 ns (hold) | fast Liberty, 5% derate | flow | routed netlist |
| droop (wh_hold_core) | at most 0.5 LSB | 0.044 LSB | fast_hot | droop | extracted hold core alone |
| dnl (wh_select_core) | at most 0.5 LSB | 0.037 LSB of the taps, worst of 10 seeds | slow_cold | taps | extracted select core alone |
| aout_error (project) | at most 4.69 mV | 0.28 mV | worst of three (fast_hot) | function | extracted cores |
| refresh_glitch (project) | at most 4.69 mV | 0.63 mV | worst of three (fast_hot) | function | extracted cores |
| write_overshoot (project) | at most 9.375 mV | 0.29 mV | worst of three (slow_cold) | function | extracted cores |
| supply_step (project) | at most 4.69 mV | 0.15 mV | worst of three (fast_hot) | supply_step | extracted cores |
| stability_open (project) | at least 55 deg | 88.8 deg (code 4) | worst of three (fast_hot) | stability | extracted hold core alone |
| settle_final_drift (project) | at most 0.05 LSB | 0 LSB | slow_cold | settle | extracted cores |
| startup_final_drift (project) | at most 0.05 LSB | 0 LSB | every corner | startup | extracted cores |
| model_dnl (project) | at most 0.5 LSB | 0.00002 LSB over 64 codes | tt | model | model |
| analog_average (project) | at most 0.35 uA | 0.259 uA | tt | current | extracted cores |
| sequencer_current (project) | at most 0.3 uA | 0.364 uA, missed and pending | tt Liberty | flow | routed netlist |
| ip_current_ua (goal) | at most 1.2 uA | 0.624 uA | tt | current and flow | sum of the two above |

Both drawn cores pass DRC with no error in KLayout's deck and in Magic's full rules and match their schematics in LVS, and each configuration of kind analog ends SIGNOFF PASS. The select core matches 243 devices and 16 ports and its extraction adds 498.3 fF of wiring. The hold core matches 50 devices and 11 ports and its extraction adds 487.7 fF.

The sequencer draws 0.364 uA at 1 MHz by the flow's estimate, against a target of 0.3 uA. Three attempts are recorded in doc/failures/sequencer_current.rst, and the row stays on the pending list with that figure. The sum with the analog average is met. The droop rows are taken with ngspice's gmin at 1e-15 S, so that they measure the junctions' own leakage rather than the simulator's conductance. HOLD is loaded in every bench by the regulator's error-amplifier input stage on its own supply VREG (benches/common/bench_parts.sp), and the supply_step row steps VDD and VREG together over the full range during a hold. The held error of the function run is largest while the reset code (0) is held, where the amplifier cannot follow the bottom tap below its output floor of a few millivolts. The settle and startup rows compare HOLD with a second copy of the IP that keeps SAMPLE high at code 63 on supplies of its own. The rows marked (project) and the goal belong to the project's own configuration.

The figure below shows HOLD, EN and SAMPLE through the function run at tt. The datasheet's curves, this one among them, are drawn by `make datasheet-figures` from the folders of the sign-off run, and the layout figures by `make layout-figure` from the GDS files that `make layout` writes.

![HOLD, EN and SAMPLE of the function run at tt](doc/figures/function_tt.png)

![Layout of the select core](doc/figures/wh_select_core_layout.png)

![Layout of the hold core](doc/figures/wh_hold_core_layout.png)

## 2. Use

Two commands do all the set-up and work on a fresh machine from the project's root:

```
make          # builds the sequencer model and runs the whole circuit at typical
make check    # pytest, then the layout and signoff run on each configuration in signoff/
```

`make` builds the Verilator model of the sequencer for ngspice's d_cosim, draws both cores, runs the function bench at typical and writes build/function_tt.png. `make check` is the test command that `.ci/run` calls. The following table gives the other targets, none of which runs in CI.

| Target | What it does |
|---|---|
| `make sim BENCH=name CORNER=tt` | one bench at one corner |
| `make layout` | build/layout/wh_select_core.gds and wh_hold_core.gds from the two scripts in layout/ |
| `make layout-figure` | doc/figures/wh_select_core_layout.png and wh_hold_core_layout.png from those GDS files |
| `make figures` | doc/figures/function_tt.png from a function run at tt |
| `make headroom` | amplifier headroom at slow_cold, fast_hot and the ff, 85 C, 1.6 V crossing, on the hold core's schematic |
| `make crossings` | each block's shortest benches at the five range crossings (doc/crossings.rst) |
| `make offset` | the hold core's error terms over 30 mismatch seeds at slow_cold (doc/design_review.rst, section 6) |
| `make noise` | the noise on HOLD while SAMPLE is high, at tt (datasheet, section 8) |
| `make datasheet-figures` | the datasheet's curves and its table of characteristics, from the folders of the last `make signoff` |

The project needs the `signoff` command, the project's sign-off tool, besides ngspice, Verilator, Magic, Netgen, KLayout and the SKY130 kit in $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Today signoff/wh_select_core.toml and signoff/wh_hold_core.toml end SIGNOFF PASS, and signoff/windowhold_dac.toml ends SIGNOFF OPEN: its one failure, the sequencer's current, is on the pending list, signoff/pending, with its best figure after three recorded attempts. Five planted faults, patches in tests/faults/ that the sign-off applies to a copy, must be caught in every run:

| Fault | Patched | Caught by |
|---|---|---|
| switch and dummy gates swapped | hold core schematic and layout | droop row |
| via stack missing on HOLD | hold core layout | LVS of the hold core |
| level-0 tree switches of taps 20 and 21 with their gates crossed | select core layout | LVS of the select core |
| string unit 40 of the narrower resistor | select core schematic and layout | the model's DNL row, model_dnl |
| SAMPLE no longer held low on the edge that detects a write | sequencer RTL | the sequencer bench, logic_bench | `.ci/run` installs make from Debian if it is missing and pytest and matplotlib from PyPI.

## 3. Benches

Each bench is a plain ngspice deck in benches/, except the three command benches model, logic and flow, which run scripts. The whole-circuit decks run the sequencer in co-simulation from a 1 MHz bench clock, with write strobes of 4 cycles. The following table gives the wall time of one run, taken from the `make check` run behind the results table, where eight runs share the cores.

| Bench | Circuit | Rows | Time per run |
|---|---|---|---|
| linearity | top level, window from bench sources, codes 4 to 63 | dnl, inl, abs_error | 50 to 67 s |
| settle | whole circuit with sequencer, step from code 4 to 63, and a reference copy | settle | 63 s |
| droop | hold core, refresh then 8.2 ms hold at codes 4, 32 and 63, gmin 1e-15 S | droop, droop_stretch | 11 s |
| stability | hold core, loop probed at FB by Tian's method, codes 4 and 63, switch closed and open | phase_margin, stability_open | 3 s |
| current | whole circuit with sequencer, one period after a write | average_current | 121 s |
| function | whole circuit with sequencer: 7 writes, 2 resets, refreshes and holds | function_typical, function_corners, sample_lead, refresh_period, aout_error, refresh_glitch, write_overshoot | 228 to 244 s |
| startup | whole circuit with sequencer, supply ramp, and a reference copy | startup | 43 to 69 s |
| supply_step | top level, one window from bench sources, then VDD and VREG stepped 1.95 V to 1.6 V and back at codes 4 and 63, against steady copies | supply_step | 31 to 34 s |
| taps | select core alone, EN high, SEL through codes 4 to 63 | dnl of wh_select_core | 9 to 13 s |
| string_tree | select core, block bench (tree overdrive on the schematic only) | none | 20 s |
| headroom | amplifier as a follower at codes 4 and 63 | none (review findings R1, R2, L3) | 2 s |
| offset | hold core, one window at codes 4, 32 and 63 | none (error budget) | 2 s |
| noise | whole circuit in its window at codes 4 and 63, .noise | none (datasheet) | 10 s |
| model | command: block runs of the select core and of the hold core, the model in Icarus, the top level at eight codes | model_agreement, model_dnl | 101 s |
| logic | command: the sequencer bench in Verilator and the reset test in Icarus | logic_bench, logic_reset | 17 s |
| flow | command: the stock OpenROAD flow on wh_sequencer, slacks and power | flow_violations, slack_slow, slack_fast, sequencer_current | 87 s |

A whole `.ci/run` on a clean clone of this revision, with an empty HOME, took 482 s of wall clock on an 8-core machine, 359 s of it in the spec check of signoff/windowhold_dac.toml, which runs the benches side by side. All five planted faults were caught in that run, in 74 s over the three configurations. The taps bench's times are from the run of signoff/wh_select_core.toml in the same CI run, and the string_tree time is that of the block bench on the schematic, which CI does not run.

## 4. Contents

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top level windowhold_dac |
| layout/ | the Magic Tcl scripts that draw the select core and the hold core, and their shared drawing procedures |
| rtl/ | the sequencer, its clock gate and its co-simulation wrapper |
| model/ | the real-number model of the analog top |
| flow/ | the OpenROAD flow's configuration, constraints and scripts for the sequencer |
| benches/ | ngspice decks, the shared bench parts in benches/common/, the model's decks in benches/model/ and the sequencer's benches in benches/logic/ |
| scripts/ | measurement, record and plot scripts |
| tests/ | pytest tests of the scripts, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the three sign-off configurations, the locked limits and the pending list |
| sweeps/ | the configuration of the passive crossings, used by make crossings alone |
| doc/ | the datasheet, the design review, the crossings record and a note for every design failure met |
