The sequencer draws more than its 0.3 uA target
===============================================

Design
------

wh_sequencer is clocked at 1 MHz from the same supply as the analog blocks,
so its current adds to the analog average of 0.26 uA. The plan sets a target
of 0.3 uA for it, estimated by the flow bench (``bash scripts/flow.sh``, run
as the command bench ``flow``) from the routed netlist and its SPEF with the
tt Liberty, at 1.8 V and 1 MHz. The activity comes from an Icarus run of the
routed netlist over two whole refresh periods in the default mode (period
1024, full windows) with static host inputs after one write. A project row,
sequencer_current, bounds the estimate to 0.3 uA, a second row,
sequencer_current_low, bounds it to 0.25 uA, and the goal ip_current_ua
bounds its sum with the analog average to 1.2 uA.

Failure
-------

The first cut of the reworked sequencer drew 0.467 uA. The flow bench splits
the power by the clock path that reaches each cell, as the following table
gives for the first cut and for each attempt, in nW.

.. list-table::
   :header-rows: 1

   * - Group
     - First cut
     - Attempt 1
     - Attempt 3
   * - Flops clocked every cycle
     - 394.7 (8 flops)
     - 268.8 (5 flops)
     - 251.3 (5 flops)
   * - Clock tree ahead of the gates
     - 192.4 (3 cells)
     - 154.6 (3 cells)
     - 150.3 (3 cells)
   * - Clock-gating cells
     - 59.8
     - 59.8
     - 59.9
   * - Clock tree behind the gates
     - 24.1
     - 26.1
     - 26.6
   * - Gated flops
     - 67.7
     - 73.9
     - 73.7
   * - Other logic
     - 100.8
     - 134.1
     - 93.5
   * - Leakage
     - 0.6
     - 0.6
     - 0.6
   * - Current (uA)
     - 0.467
     - 0.399
     - 0.364

Cause
-----

Every always-clocked dfrtp_1 costs about 41 fJ a cycle on its clock pin alone
(tt Liberty), and each of the two clock-gating cells about 30 fJ. The stock
tree builder of the flow places a root buffer and two branch buffers on every
clock net, also on the free clock with its seven sinks, and these three
clkbuf_1 cost about 50 nW each with their nets. With five free-running flops
the clocked part alone is about 460 nW (0.26 uA) before any logic toggles.

Attempts
--------

1. The reset synchroniser moved onto the code gate, which is open while the
   internal reset is asserted and closes at its release, and the previous
   value of the write strobe (write_last) onto the window gate, which now
   also opens whenever the synchronised strobe differs from it. Both behave
   as before, and the sequencer bench still printed no failure. Three
   always-clocked flops fewer gave 0.399 uA.
2. The clock tree builder was run without sink clustering, and with one
   clustering level. The flow bench printed 0.399 uA again, with the same
   three buffers on the free clock, because the builder keeps its root and
   branch buffers whatever the clustering. These settings were not kept.
3. The prescaler counts in Gray code, so that one of its three flops toggles
   in each cycle instead of 1.75 on average, and the logic that decodes it
   toggles less. This gave 0.364 uA, which is kept.

4. The clocking was rebuilt as the plan describes for a target of 0.25 uA
   (row sequencer_current_low). The whole period counter became a ripple
   counter of 13 stages, each clocked from the stage before and declared as a
   generated clock, cleared by a restart flop that changes on the falling
   edge, so that its recovery and removal checks have half a cycle of margin.
   The write strobe sets a catcher flop clocked by code_we, which opens the
   synchroniser's gate. clk reaches only the first counter stage and one
   clock gate, behind which two further gates clock the synchroniser and the
   code registers, and the tree builder is given the gated nets alone
   (``-clk_nets`` in CTS_ARGS), so that it places no buffer on clk. With kit
   inverters between the stages, the flow stopped in its clock tree step: the
   repair of clock inverters that runs before it cannot take an inverter that
   carries a generated clock (signal 11 in ``clock_tree_synthesis``). No
   figure was printed.
5. Each stage became a kit flop with both outputs, and a clock buffer after
   its inverted output carries the generated clock. The flow ran clean and
   printed 0.201 uA. The split showed 40.7 nW in the catcher and 5.1 nW in
   the first synchroniser stage, although code_we is static in the activity
   run, because the power engine toggled code_we at the 1 MHz of the clock
   that the constraints put on it to time the catcher.
6. The power script removes that clock after reading the constraints, so
   code_we takes its activity from the dump like every other input. This gave
   0.175 uA, which is kept.

The following table gives the split of attempts 5 and 6 in nW. The divider
holds the ripple stages after the first with the buffers between them, and
the first stage is the one flop clocked every cycle.

.. list-table::
   :header-rows: 1

   * - Group
     - Attempt 5
     - Attempt 6
   * - Flops clocked every cycle
     - 111.3 (1 flop)
     - 108.9 (1 flop)
   * - Clock tree ahead of the gates
     - 0 (no cell)
     - 0 (no cell)
   * - Clock-gating cells
     - 29.4 (3 cells)
     - 29.7 (3 cells)
   * - Divider
     - 129.2 (24 cells)
     - 129.2 (24 cells)
   * - Clock tree behind the gates
     - 0.0
     - 0.0
   * - Gated flops
     - 8.2
     - 3.1
   * - Other logic
     - 83.3
     - 42.9
   * - Leakage
     - 0.9
     - 0.9
   * - Current (uA)
     - 0.201
     - 0.175

Result
------

The best figure is 0.175 uA (the flow bench on the ripple-counter sequencer
of attempt 6, violations 0, slack 0.734 ns at the slow corner and 0.193 ns at
the fast corner). It meets both sequencer_current (0.3 uA) and
sequencer_current_low (0.25 uA), so the row has left signoff/pending. The
first counter stage alone now draws about a third of the total, 109 nW,
because a flop with both outputs toggles two outputs every cycle, and the
clock gate on clk draws about 27 nW. The sum with the analog average is
about 0.43 uA against the goal of 1.2 uA.
