.. ------------------------------------------------------------------------------
.. datasheet.rst   windowhold_dac datasheet
.. ------------------------------------------------------------------------------

windowhold_dac
==============

6-bit windowed sample-and-hold setpoint DAC, SKY130

1. Description
--------------

windowhold_dac holds the feedback target of a standby regulator on a 10 pF
MIM capacitor and refreshes it in short windows. For 24 us of every 1024 us a
64-unit res_high_po string divides the 0.6 V reference, a six-level NMOS tree
selects the tap, and a two-stage Miller amplifier buffers it onto the hold
capacitor through a 100 kohm series resistor and an nfet_01v8 switch with a
half-size dummy. Between windows the string, the amplifier and its bias are
off, and the capacitor alone drives the gate of the regulator's error
amplifier. A SystemVerilog sequencer, clocked at 1 MHz, opens a window every
1024 cycles and at once on a code write.

The ideal output is code x vref / 64, so one LSB is 9.375 mV and codes 4 to
63 span 37.5 mV to 590.6 mV. The supply range is 1.6 V to 1.95 V and the
temperature range -40 C to 85 C. There is no trim.

.. code-block:: text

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

The IP is drawn as two cores. The select core holds the string, the tree and
the drivers, and the hold core holds the amplifier, the switch and the hold
capacitor. Every figure in this datasheet names its run and its source: the
model, the schematic, or an extraction. In the whole-circuit runs both cores
are their C-only extractions, with estimated wire loads only on the five nets
between them, and the source "extracted cores" means both.

2. Pins
-------

The analog top, windowhold_dac, has the pins in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.6 V to 1.95 V
   * - VREF
     - input
     - top of the string, 0.6 V through 200 ohm
   * - IBIAS
     - input
     - 500 nA into the pin while EN is high
   * - EN
     - input
     - window enable of the string footer, the amplifier and its bias
   * - SAMPLE
     - input
     - closes the sampling switch
   * - SEL[5:0]
     - input
     - tap select
   * - HOLD
     - output
     - held voltage, to the gate of the regulator's error amplifier

The sequencer, wh_sequencer, has the pins in the following table. Its outputs
drive EN, SAMPLE and SEL[5:0] of the analog top.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - 1 MHz clock
   * - rst_n
     - input
     - reset, active low, asserted asynchronously and released through a
       two-flop synchroniser
   * - code[5:0]
     - input
     - new code, from the host's clock domain
   * - code_we
     - input
     - write strobe, from the host's clock domain
   * - en, sample, sel[5:0]
     - output
     - to EN, SAMPLE and SEL[5:0], each straight from a flip-flop

3. Operation
------------

3.1 Refresh window
~~~~~~~~~~~~~~~~~~

A window is counted in clock cycles from its start. A window that follows an
idle period starts with the amplifier slewing up from its parked state at VSS,
and SAMPLE closes only once AOUT has arrived at the tap. The following table
gives the timing.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Event
   * - 0
     - EN rises: string footer, amplifier and bias on
   * - 6
     - SAMPLE rises
   * - 19
     - SAMPLE falls and the value is held
   * - 24
     - EN falls, five cycles after SAMPLE; AOUT is parked at VSS
   * - 1024
     - the next window starts

3.2 Code write and host timing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

code_we passes a two-flop synchroniser, and only its rising edge counts, so a
strobe held high is one write. At the clock edge that detects the rise, the
code is taken into a holding register and SAMPLE is forced low. At the next
edge SEL is loaded and a new window starts at cycle 0, also inside a running
window, so SEL never changes while the switch is closed. The host must keep
to the timing in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - code_we high
     - 4
     -
     - cycles of clk
   * - code_we low between writes
     - 2
     -
     - cycles of clk
   * - code stable
     - while code_we is high
     -
     -
   * - first strobe after reset release
     - 3
     -
     - cycles of clk
   * - write latency, rise of code_we to the window's EN edge
     - 3
     - 4
     - cycles of clk

A code write that arrives while SAMPLE is high opens the switch at the
detecting edge and restarts the window, so HOLD keeps the old value until the
new window samples. EN stays high through such a restart, so the new window
starts with AOUT at the old tap rather than at VSS, and the amplifier must
move by up to 553 mV (code 63 to code 4) in the six cycles before SAMPLE
rises. The function bench makes this write at every corner.

Strobes outside the table behave as follows (held-out runs of the review of
the drawn-core revision, design review section 4). A strobe of 1 to 3 cycles
is still taken, but the code is sampled up to 3 cycles after the rise, so a
host that changes code as code_we falls writes its next code instead (40 of
40 strobes of 1.92 cycles took the wrong code). Of two writes less than about 7 cycles apart, the later one wins and
the earlier code is never sampled, because each write restarts the window
before SAMPLE rises.

3.3 Reset
~~~~~~~~~

Reset forces EN and SAMPLE low together and SEL to RESET_CODE, with no clock
needed, and a window starts when reset is released. The regulator's target
after a reset is therefore RESET_CODE's. RESET_CODE is a parameter of
wh_sequencer (0 by default, which the function bench holds at 2.3 mV at tt)
and must be set by the integrator to a safe setpoint.

Because reset is asynchronous, it cannot keep the five-cycle lead of SAMPLE's
fall over EN's fall. When EN and SAMPLE fall together, wh_drivers opens the
switch before it parks the amplifier (1.2 ns to 2.7 ns earlier over the
three corners, from the string_tree bench on the schematic drivers), so the
held value is kept. This is the one exception to
the lead.

3.4 Start-up
~~~~~~~~~~~~

While the supply ramps with reset held low, HOLD is not driven and rises
through its coupling to the supplies, to at most 3.6 mV over the three
corners (undriven_hold_mv of the startup bench in the sign-off run, extracted
cores). The window that starts at reset release refreshes it to RESET_CODE's
value. The startup
bench writes code 63 after the ramp and holds it within the row below.

4. Electrical characteristics
-----------------------------

The figures are taken at the three corners of the following table, with the
bench reference of 0.6 V through 200 ohm and the regulator gate load on HOLD.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.6 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.95 V
     - 85 C
     - low

The following table gives every row of the three sign-off configurations with
its limit, its worst figure over the corners and seeds, where that figure was
taken, and its margin to the limit, in the row's unit. A negative margin is a
miss. The figures are from the ``make check`` run of this revision, and the
table is generated from it by ``make datasheet-figures``.

.. include:: datasheet_characteristics.rst

5. Supply current
-----------------

The current bench runs the whole circuit with the sequencer in co-simulation
for one period after a write of code 32, at tt, and averages the supply,
reference and bias currents over 1024 us from that window's EN edge. The
sequencer's own current is estimated by the flow bench from the routed
netlist (section 9). The following table gives the split. The window
currents are the means of the same run from 5 us to 22 us after EN rises,
read from its waveform table by scripts/plot_datasheet.py.

.. list-table::
   :header-rows: 1

   * - Contributor
     - In the window
     - Average
     - Source
   * - Amplifier and drivers (VDD)
     - 8.53 uA
     - 0.195 uA
     - current bench, extracted cores
   * - String and reference (VREF)
     - 2.23 uA
     - 0.053 uA
     - current bench, extracted cores
   * - Bias (IBIAS)
     - 0.50 uA
     - 0.012 uA
     - current bench, extracted cores
   * - Analog blocks between windows
     -
     - 0.26 nA
     - current bench, extracted cores
   * - Analog total (average_current, analog_average)
     -
     - 0.259 uA
     - current bench, extracted cores
   * - Sequencer at 1 MHz (sequencer_current)
     -
     - 0.364 uA
     - flow bench, routed netlist
   * - Total (goal ip_current_ua)
     -
     - 0.624 uA
     - sum of the two rows above

The specification's limit of 1.2 uA applies to the analog average, which
uses 22% of it. The sum with the sequencer's estimate is held to 1.2 uA by the
goal ip_current_ua and is met. The sequencer misses its own target of 0.3 uA,
as recorded in the failure note on the sequencer's current. Five flops run
on the free clock (the two synchroniser stages of code_we and a three-bit Gray
prescaler), and every other register is clocked through one of two
sky130_fd_sc_hd__dlclkp cells. The estimate uses the tt Liberty at 1.8 V with
the activity of an Icarus run of the routed netlist over two whole periods
with static host inputs after one write.

6. Error budget
---------------

The absolute error is budgeted at slow_cold, where the worst of the ten
linearity seeds is designed at three sigma. The hold core's own terms were
taken over 30 mismatch seeds at slow_cold on the extracted hold core by
``make offset`` (recorded in the design review, section 6), and the total
from the linearity row of the sign-off run. The following table compares
each term with its budget, in mV.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget
     - Result
     - Run
   * - Amplifier offset, mean and three sigma
     - 10
     - 8.42
     - make offset, 30 seeds, extracted
   * - Charge injection and feedthrough, worst
     - 1
     - 0.18
     - make offset, 30 seeds, extracted
   * - Settling residual when SAMPLE falls, worst
     - 1
     - 0.029
     - make offset, 30 seeds, extracted
   * - String mismatch, footer, finite gain
     - 4.5
     - 1.10 for the string and footer (worst tap error); finite gain not
       separated
     - sign-off run, taps, 10 seeds, extracted select core
   * - Absolute error, worst of 10 seeds (abs_error)
     - 20
     - 6.40
     - sign-off run, linearity, extracted cores

7. Hold node
------------

7.1 Droop
~~~~~~~~~

Between windows HOLD is held by the capacitor alone, and the leakage of the
switch and its dummy sets the droop. The droop bench refreshes the extracted
hold core once at codes 4, 32 and 63 and then holds for 8.2 ms. ngspice places
its gmin (1e-12 S by default) across every junction, which on HOLD would be
most of the droop at tt, so the bench sets gmin to 1e-15 S and the figures are
those of the junction models. The following table gives the droop at fast_hot
over the four refresh periods of 1024 to 8192 cycles (sign-off run, extracted
hold core), in LSB.

.. list-table::
   :header-rows: 1

   * - Hold
     - Code 4
     - Code 32
     - Code 63
   * - 1.024 ms
     - 0.027
     - 0.042
     - 0.044
   * - 2.048 ms
     - 0.054
     - 0.085
     - 0.087
   * - 4.096 ms
     - 0.107
     - 0.169
     - 0.175
   * - 8.192 ms
     - 0.212
     - 0.339
     - 0.349

Every period up to 8192 cycles keeps the droop within 0.5 LSB at fast_hot. At
tt the droop over 1.024 ms is 0.0004 LSB (``signoff sim
signoff/windowhold_dac.toml droop --corner tt``, extracted hold core). Magic
counts the metal4 over metal3 inside a MIM unit as wiring capacitance although
the top plate screens it, which adds about 1% to HOLD, so the extracted droop
is about 1% optimistic.

7.2 Regulator load
~~~~~~~~~~~~~~~~~~

Every bench loads HOLD with the input stage of the regulator's error
amplifier, wh_gate_load in benches/common/bench_parts.sp, on its own supply
VREG. The following table gives its devices.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Connection
   * - Input device
     - pfet_01v8_lvt
     - 4 / 5
     - gate on HOLD, source and well on the tail
   * - Tail source
     - pfet_01v8
     - 2 / 4
     - 500 nA from VREG, mirrored from a bench reference
   * - Diode load
     - nfet_01v8_lvt
     - 40 / 1
     - drain of the input device to VSS

The tail follows HOLD, so the stage presents 0.4 fF to 9.9 fF on HOLD at
10 kHz over the three corners and codes 4 and 63 (gate_load_c4_ff and
gate_load_c63_ff of the stability bench in the sign-off run), and VREG reaches
HOLD only through the output capacitance of the tail source. The load's own
1 uA is the regulator's and is not counted in the IP's current.

7.3 Supply step
~~~~~~~~~~~~~~~

The supply_step bench holds codes 4 and 63 on the extracted cores and steps VDD
and VREG together from 1.95 V to 1.6 V in 1 us and back in 1 us, at each
corner's process and temperature, against copies on steady supplies. The
following table gives the largest move of HOLD (sign-off run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 4
     - Code 63
     - Held move per volt of step
   * - tt
     - 0.136 mV
     - 0.135 mV
     - 0.39 mV/V
   * - slow_cold
     - 0.121 mV
     - 0.126 mV
     - 0.36 mV/V
   * - fast_hot
     - 0.154 mV
     - 0.151 mV
     - 0.44 mV/V

The largest move, 0.154 mV at fast_hot, is 0.016 LSB against the project's
limit of 0.5 LSB (row supply_step). It is capacitive, and HOLD returns to
within 0.3 uV of the steady copy once the supplies are back.

A full-range step keeps HOLD within 0.5 LSB while the capacitance from HOLD to
the stepping supply stays at or below 116 fF. Runs with an added capacitor at
fast_hot gave 4.638 mV with 116 fF and 4.714 mV with 118 fF (``signoff sim
signoff/windowhold_dac.toml supply_step --corner fast_hot --at
hold_supply_cap=114f,116f,118f``, extracted cores). The integrator must keep
the coupling of HOLD's routing and of the regulator's input stage to any
moving supply below that figure.

8. Noise
--------

ngspice has no periodic noise analysis, so the noise on HOLD is an estimate.
The noise bench (``make noise``, tt, extracted cores) holds the whole
circuit in its window with EN and SAMPLE high and integrates the noise of HOLD
from 1 Hz to 100 MHz. This is the noise that the hold capacitor freezes when
SAMPLE falls, because the switch opens much faster than the loop settles. It
contains the switch's own kT/C share. The following table gives what the run
printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Code 4
     - Code 63
   * - Sampled noise on HOLD, 1 Hz to 100 MHz
     - 61.2 uV rms
     - 64.1 uV rms
   * - Density on HOLD at 1 kHz
     - 314 nV/rtHz
     - 321 nV/rtHz
   * - kT/C of 10 pF at 27 C
     - 20.4 uV rms
     - 20.4 uV rms

The largest estimate, 64 uV rms, is 0.007 LSB. The same run puts
33.4 nV/rtHz on the middle tap of a lone schematic string, the thermal noise
of its source resistance of about 67 kohm, so the poly units make their noise
in these runs.

9. Sequencer
------------

wh_sequencer is synthesisable SystemVerilog (rtl/wh_sequencer.sv with
rtl/wh_clock_gate.sv) and goes through the stock OpenROAD flow for sky130hd
by ``bash scripts/flow.sh`` (the flow bench), timed at the slow and fast
Liberty corners with a 5% derate. The self-checking bench runs the sequencer
around the real-number model in Verilator, and the reset test starts every
register unknown in Icarus (``bash scripts/logic.sh``, the logic bench). The
following table gives their figures from the sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Run
   * - Failed checks of the sequencer bench
     - 0
     - logic bench, RTL with the model
   * - Unknown outputs during or after reset
     - 0
     - logic bench, RTL, RESET_CODE 0, 21 and 42
   * - Routing DRC, antenna and unrouted nets
     - 0
     - flow bench, routed netlist
   * - Worst slack, slow corner (hold)
     - 0.258 ns
     - flow bench, routed netlist
   * - Worst slack, fast corner (hold)
     - 0.133 ns
     - flow bench, routed netlist
   * - Flops, of which clocked every cycle
     - 30, 5
     - flow bench, routed netlist
   * - Supply current at 1 MHz, tt
     - 0.364 uA
     - flow bench, routed netlist

The host inputs are synchronised, so the flow bounds their wire and logic
delay to 20 ns and checks no setup or hold against clk on them. The outputs
must settle within 100 ns of the clock edge.

10. Real-number model
---------------------

model/windowhold_dac_model.sv is a real-number SystemVerilog model of the
analog top. Its held output is the tap voltage of the code, plus the
amplifier's offset and gain error, plus the injection pedestal when SAMPLE
falls. Between windows it droops at the measured rate, and inside a window
AOUT wakes from VSS and HOLD settles with the measured time constant. The
model bench (``python3 scripts/model_bench.py``, the command bench model)
takes every parameter from block runs at the corner: the extracted select
core for all 64 taps, and the extracted hold core as a follower at codes 4,
12, 32, 48 and 63 for its offset, gain, pedestal, settling and droop. It then compares the model with a separate transistor run of the top
level at eight codes. The following table gives its figures at tt from the
sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Source
   * - Largest model error at codes 4, 12, 21, 30, 39, 48, 56 and 63
     - 0.016 mV
     - model against extracted cores
   * - DNL over 64 codes, codes 4 to 63
     - 0.00002 LSB
     - model
   * - INL over 64 codes, codes 4 to 63
     - 0.00025 LSB
     - model
   * - Droop over a 16 ms hold, worst of codes 4, 32 and 63
     - 0.0064 LSB (code 63)
     - model
   * - Offset and gain error
     - -0.033 mV, -0.002%
     - model parameter, extracted hold core
   * - Pedestal at codes 4 and 63
     - -0.166 mV, 0.025 mV
     - model parameter, extracted hold core

The hold core's block run sets ngspice's gmin to 1e-15 S, as the droop bench
does, so the model's droop rate is that of the junction models at tt.

11. Layout
----------

Both cores are drawn by Magic Tcl scripts from the kit's device generators,
and every bench simulates their C-only extractions. Both pass DRC in KLayout
and Magic and match their schematics in LVS (``signoff run
signoff/wh_select_core.toml`` and ``signoff run signoff/wh_hold_core.toml``,
each SIGNOFF PASS). The following table gives their sizes and extractions.

.. list-table::
   :header-rows: 1

   * - Core
     - Size
     - Area
     - Devices and ports in LVS
     - Wiring capacitance
   * - wh_select_core
     - 149.0 um x 52.7 um
     - 7,851 um2
     - 243 and 16
     - 498.3 fF
   * - wh_hold_core
     - 135.9 um x 110.8 um
     - 15,054 um2
     - 50 and 11
     - 487.7 fF

In the select core (layout/wh_select_core.tcl) the 64 string units and two
dummy units at each end form one row of identical res_high_po_0p69 units at a
2.0 um pitch, all of the same orientation and contact heads, so that a
gradient along the row bends the transfer into a bow, which endpoint INL
measures, while neighbouring units stay matched. The dummies are tied to VSS,
and the footer sits at the T0 end. Odd taps are joined at the top heads and
even taps at the bottom heads, and each odd tap comes down in the gap between
its two units, so no unit has metal over it. The tree lies below the string
in six rows, level 0 under the taps at their pitch and each further level at
twice the pitch of the row above, with each level's S and SB lines along its
row. The drivers form a column at the east edge, each level's select driver
at the end of its own row and the switch and enable drivers beside the string.
TAP, EN_AMP, ENB_AMP, SW and SWB leave on the east edge, which faces the hold
core.

The hold core (layout/wh_hold_core.tcl) holds the refresh amplifier, the
switch with its dummy and series resistor, and the 2 x 4 MIM array. Its lvt
input pair is a two-row cross-quad with dummies, and the fold sinks and the
mirror are each one row in the order A B B A with dummies at the ends.

.. figure:: figures/wh_select_core_layout.png

   Layout of the select core, drawn from the GDS of ``make layout`` by
   scripts/plot_layout.py.

.. figure:: figures/wh_hold_core_layout.png

   Layout of the hold core, drawn from the GDS of ``make layout`` by
   scripts/plot_layout.py.

12. Typical curves
------------------

The curves below are drawn by ``make datasheet-figures`` (scripts/
plot_datasheet.py and scripts/plot_function.py) from the folders of the
sign-off run.

.. figure:: figures/transfer_tt.png

   Held error, DNL and INL at tt. Model: 64 codes from the model bench.
   Transistors: codes 4 to 63 from the linearity bench, extracted cores.

.. figure:: figures/droop.png

   Droop after a refresh at codes 4, 32 and 63. Top: the droop bench at
   fast_hot over 8.2 ms, extracted hold core, gmin 1e-15 S. Bottom: the
   model at tt over 16 ms.

.. figure:: figures/current_tt.png

   Supply, reference and bias current of the current bench at tt, extracted
   cores, over one period and through the window of a write.

.. figure:: figures/function_tt.png

   HOLD, EN and SAMPLE through the function bench at tt, extracted cores.
