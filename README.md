# windowhold_dac

windowhold_dac is a 6-bit setpoint DAC for the standby rail of a power-management chip on SKY130. It holds the feedback target of a standby regulator on a 10 pF MIM capacitor and refreshes it in short windows, so that the string, the amplifier and the bias are off for all but 24 us of every 1024 us. Between windows the capacitor alone drives the gate of the regulator's error amplifier. The average current is at most 1.2 uA, and one LSB is 9.375 mV (vref 0.6 V / 64).

A 64-unit res_high_po string divides the reference, a six-level NMOS tree selects the tap, and a two-stage Miller amplifier with a folded-cascode lvt PMOS input stage buffers it onto the hold capacitor through an nfet_01v8 switch with a half-size dummy. A SystemVerilog sequencer, clocked at 1 MHz, opens a window every 1024 cycles and at once on a code write. The technique follows the refreshed wordline reference of the thesis on faster flash reads by a sampled and held wordline reference (sections 2.1.2 and 2.1.3).

```
 vref 0.6 V --200R--+ VREF
                    |
              +-----------+  T0..T63  +----------+ TAP  +-----------------------------------+
              | wh_string |==========>| wh_tree  |----->| wh_hold_core                      |
              | 64 x R    |           | 6-level  |      |  wh_refresh_amp --AOUT--+-- FB    |
              +-----+-----+           +----+-----+      |   (EN, IBIAS)           |         |
                footer                     | S, SB      |                  wh_hold_switch   |
                    | EN_STR               |            |                  (SW, SWB dummy)  |
              +-----+---------------------+--+          |                         |         |
              | wh_drivers (inverters)       |--------->|                  wh_hold_cap  HOLD ---> gate load
              +------------------------------+  EN, SW  +-----------------------------------+
                    ^ en, sample, sel[5:0]
              +-----+-----------+
 clk 1 MHz -->| wh_sequencer    |<-- rst_n, code[5:0], code_we
              +-----------------+
```

## 1. Results

Every figure below comes from a transient or AC run of the schematic (kit transistors, resistors and capacitors, junction areas and estimated wire loads). Nothing is extracted yet, and the model, the logic bench and the flow are not built. Each figure was printed by `signoff sim signoff/windowhold_dac.toml BENCH --corner CORNER` on this revision, where BENCH is the bench named in the table.

| Row | Limit | Result | Corner | Bench | Source |
|---|---|---|---|---|---|
| dnl | at most 0.5 LSB | 0.034 LSB, worst of 10 seeds | slow_cold | linearity | schematic |
| inl | at most 1 LSB | 0.0034 LSB | worst of tt, slow_cold, fast_hot (fast_hot) | linearity | schematic |
| abs_error | at most 20 mV | 5.02 mV, worst of 10 seeds | slow_cold | linearity | schematic |
| settle | at most 0.5 LSB | 0.0008 LSB | slow_cold | settle | schematic |
| droop | at most 0.5 LSB | 0.053 LSB over 1.024 ms | fast_hot | droop | schematic |
| phase_margin | at least 55 deg | 71.0 deg (code 63) | worst of three (fast_hot) | stability | schematic |
| average_current | at most 1.2 uA | 0.259 uA | tt | current | schematic |
| model_agreement | at most 2 mV | not built | tt | model | model |
| dnl_stretch | at most 0.25 LSB | 0.034 LSB | slow_cold | linearity | schematic |
| droop_stretch | at most 0.5 LSB | 0.207 LSB over 4 ms | fast_hot | droop | schematic |
| function_typical | at most 20 mV | 4.48 mV | tt | function | schematic |
| function_corners | at most 20 mV | 4.80 mV | worst of three (fast_hot) | function | schematic |
| sample_lead | at least 4 us | 5.00 us | every corner | function | schematic |
| refresh_period | 1023.5 to 1024.5 us | 1024.0 us | every corner | function | schematic |
| startup | at most 0.5 LSB | 0.0012 LSB | worst of three (fast_hot) | startup | schematic |
| aout_error (project) | at most 4.69 mV | 0.47 mV | worst of three (fast_hot) | function | schematic |
| refresh_glitch (project) | at most 4.69 mV | 0.50 mV | worst of three (fast_hot) | function | schematic |
| settle_final_drift (project) | at most 0.05 LSB | 0 LSB | slow_cold | settle | schematic |
| startup_final_drift (project) | at most 0.05 LSB | 0 LSB | every corner | startup | schematic |
| logic_bench, logic_reset | 0 | not built | | logic | |
| flow_violations, slack_slow, slack_fast | 0, at least 0 ns | not built | | flow | |

The function run's held error is largest while the reset code (0) is held, where the amplifier cannot follow the bottom tap below its output floor of a few millivolts. After a large step the amplifier recovers from the charge that the closing switch shares onto its output, and HOLD overshoots inside the write's own window. In the function run at tt, HOLD reached 760 mV for about 0.5 us after the write of code 63 and was within 0.1 mV of its final value 3 us after SAMPLE rose. The span from a write to the fall of SAMPLE is left out of the held error, as the row defines it. The settle and startup rows compare HOLD with a second copy of the IP that keeps SAMPLE high at code 63 on supplies of its own, and the rows marked (project) belong to the project's own configuration. Two of them bound the function run to half an LSB (4.69 mV) at every corner, and both are met: the amplifier is within 0.47 mV of its tap when SAMPLE rises (aout_error, worst at fast_hot), and a periodic refresh moves HOLD by at most 0.50 mV (refresh_glitch, worst at fast_hot).

The figure below shows HOLD, EN and SAMPLE through the function run at tt (generated by `make figures`, which runs the function bench and scripts/plot_function.py on its waveform table).

![HOLD, EN and SAMPLE of the function run at tt](doc/figures/function_tt.png)

## 2. Use

Two commands do all the set-up and work on a fresh machine from the project's root:

```
make          # builds the sequencer model and runs the whole circuit at typical
make check    # pytest, then signoff run on each configuration in signoff/
```

`make` builds the Verilator model of the sequencer for ngspice's d_cosim, runs the function bench at typical (reset, a write of code 63, the periodic window 1024 cycles later, a hold, a write of code 4 and its periodic window), prints the held output after every window and writes build/function_tt.png. `make check` is the test command that `.ci/run` calls. `make sim BENCH=name CORNER=tt` runs one bench at one corner, and `make headroom` runs the amplifier headroom bench at slow_cold, fast_hot and the ff, 85 C, 1.6 V crossing.

The project needs the `signoff` command, the project's sign-off tool, besides ngspice, Verilator and the SKY130 kit in $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. Today the verdict is SIGNOFF OPEN: every failure is on the pending list, signoff/pending, which names each row and part not built yet. `.ci/run` installs make from Debian if it is missing and pytest and matplotlib from PyPI.

## 3. Benches

Each bench is a plain ngspice deck in benches/. The whole-circuit decks run the sequencer in co-simulation from a 1 MHz bench clock. The following table gives the CPU time of one run on one thread, taken from the runs behind the results table.

| Bench | Circuit | Rows | CPU per run |
|---|---|---|---|
| linearity | top level, window from bench sources, codes 4 to 63 | dnl, inl, abs_error | about 50 s |
| settle | whole circuit with sequencer, step from code 4 to 63, and a reference copy | settle | 30 to 45 s |
| droop | hold core, refresh then 4.1 ms hold at codes 4, 32 and 63 | droop, droop_stretch | 4 s |
| stability | hold core, loop broken at FB, codes 4 and 63 | phase_margin | 1 s |
| current | whole circuit with sequencer, one period after a write | average_current | 77 s |
| function | whole circuit with sequencer, writes, refreshes and holds | function_typical, function_corners, sample_lead, refresh_period | 170 s |
| startup | whole circuit with sequencer, supply ramp, and a reference copy | startup | 40 s |
| string_tree | string, tree and drivers, block bench | none | 20 s |
| headroom | amplifier as a follower at codes 4 and 63 | none (review finding) | 2 s |

A whole `.ci/run` on a clean clone took 276 s of wall clock on an 8-core machine, 266 s of it in the spec check of `signoff run`, which runs the benches side by side.

## 4. Contents

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the top level windowhold_dac |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | ngspice decks, and the shared bench parts in benches/common/ |
| scripts/ | measurement and plot scripts |
| tests/ | pytest tests of the measurement scripts, inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and a note for every design failure met |
