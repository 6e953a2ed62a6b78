// ------------------------------------------------------------------------------
// wh_sequencer_reset_tb.sv   reset test of the sequencer from unknown state
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module wh_sequencer_reset_tb;

  // ------------------------------------------------------------------------------
  // Settings
  // ------------------------------------------------------------------------------
  parameter logic [5:0] RESET_CODE = 6'd0;

  localparam real CLOCK_NS  = 1000.0;
  localparam real STEP_NS   = 100.0;
  localparam int  PERIOD    = 1024;

  // ------------------------------------------------------------------------------
  // Design
  // ------------------------------------------------------------------------------
  // Nothing is initialised, so the simulator starts every register at x.
  logic       clk;
  logic       rst_n;
  logic [5:0] code;
  logic [1:0] period;
  logic       short;
  logic       code_we;
  logic       en;
  logic       sample;
  logic [5:0] sel;

  wh_sequencer #(
    .RESET_CODE (RESET_CODE)
  ) dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .code    (code),
    .period  (period),
    .short   (short),
    .code_we (code_we),
    .en      (en),
    .sample  (sample),
    .sel     (sel)
  );

  bit clock_on = 1'b0;

  always #(CLOCK_NS / 2.0) if (clock_on) clk = ~clk;

  // ------------------------------------------------------------------------------
  // Sampling
  // ------------------------------------------------------------------------------
  // From the first assertion of rst_n on, the outputs are read 1 ps after every
  // clock edge and every STEP_NS, with or without a clock.
  bit watching  = 1'b0;
  int moments   = 0;
  int unknowns  = 0;
  int failures  = 0;
  int in_reset  = 0;

  function automatic void fail(input string message);
    failures++;
    $display("FAIL  RESET_CODE %0d: %s", RESET_CODE, message);
  endfunction

  function automatic void read_outputs();
    moments++;
    if ($isunknown(en) || $isunknown(sample) || $isunknown(sel)) begin
      unknowns++;
      if (unknowns <= 10)
        $display("FAIL  RESET_CODE %0d: EN %b, SAMPLE %b, SEL %b at %0.3f us",
                 RESET_CODE, en, sample, sel, $realtime / 1000.0);
    end
    if (rst_n === 1'b0) begin
      in_reset++;
      if (en !== 1'b0 || sample !== 1'b0 || sel !== RESET_CODE)
        fail($sformatf("in reset at %0.3f us: EN %b, SAMPLE %b, SEL %b, expected 0, 0, %b",
                       $realtime / 1000.0, en, sample, sel, RESET_CODE));
    end
  endfunction

  always begin
    @(clk);
    #0.001;
    if (watching)
      read_outputs();
  end

  // 1 ps off the grid, so that no reading shares a time step with an input
  // change
  initial begin
    #0.001;
    forever begin
      if (watching)
        read_outputs();
      #(STEP_NS);
    end
  end

  // ------------------------------------------------------------------------------
  // Helpers
  // ------------------------------------------------------------------------------
  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Waits for the next rise of EN and returns the rising clock edges it took
  task automatic wait_en_rise(input int limit, output int taken);
    taken = 0;
    while (taken < limit) begin
      @(posedge clk);
      taken++;
      #0.001;
      if (en === 1'b1)
        return;
    end
    taken = -1;
  endtask

  // Registers behind the outputs, the mode among them, must be known once
  // reset has been asserted. The check reduces them with XOR, because
  // Icarus's $isunknown reports a known concatenation as unknown.
  task automatic check_registers(input string when);
    if ((^{dut.code_held, dut.period_held, dut.short_held, dut.period_mode, dut.short_mode,
           dut.short_window, dut.count, dut.restart, dut.load, dut.caught, dut.clear_request,
           dut.clear_hold, dut.write_sync, dut.write_last, dut.reset_sync}) === 1'bx)
      fail($sformatf("%s: a register is unknown (code %b, mode %b%b, active mode %b%b, short window %b, count %b, restart %b, load %b, catcher %b, clear %b%b, stages %b, previous %b, reset %b)",
                     when, dut.code_held, dut.period_held, dut.short_held, dut.period_mode, dut.short_mode,
                     dut.short_window, dut.count, dut.restart, dut.load, dut.caught, dut.clear_request,
                     dut.clear_hold, dut.write_sync, dut.write_last, dut.reset_sync));
  endtask

  // Rising edges for which EN stays high
  task automatic measure_en(output int length);
    length = 0;
    while (length < 100) begin
      @(posedge clk);
      #0.001;
      if (en !== 1'b1)
        return;
      length++;
    end
  endtask

  task automatic check_reset_values(input string when);
    #0.001;
    if (en !== 1'b0 || sample !== 1'b0 || sel !== RESET_CODE)
      fail($sformatf("%s: EN %b, SAMPLE %b, SEL %b 1 ps after rst_n fell, expected 0, 0, %b",
                     when, en, sample, sel, RESET_CODE));
  endtask

  // ------------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------------
  initial begin
    int taken;

    // Unknown start, then reset with no clock
    #250;
    if (!$isunknown(en) || !$isunknown(sample) || !$isunknown(sel))
      fail("the outputs were already known before reset, so the test does not start from x");
    clk = 1'b0;
    #50;
    rst_n    = 1'b0;
    watching = 1'b1;
    check_reset_values("reset from x, no clock");
    check_registers("reset from x, no clock");
    #(3.0 * CLOCK_NS);

    // Clock running in reset, then release with code_we low
    clock_on = 1'b1;
    wait_edges(5);
    #(0.25 * CLOCK_NS);
    rst_n   = 1'b1;
    code_we = 1'b0;
    wait_en_rise(6, taken);
    if (taken != 3)
      fail($sformatf("EN rose on rising edge %0d after release, expected the third", taken));
    if (sel !== RESET_CODE)
      fail($sformatf("SEL %b in the window after release, expected %b", sel, RESET_CODE));
    check_registers("first window after release");
    wait_edges(PERIOD + 40);

    // A write of the longest period with short windows, then reset with the
    // clock running while EN and SAMPLE are high
    #(0.25 * CLOCK_NS);
    code    = ~RESET_CODE;
    period  = 2'd3;
    short   = 1'b1;
    code_we = 1'b1;
    wait_edges(5);
    #(0.25 * CLOCK_NS);
    code_we = 1'b0;
    wait_edges(2);
    if (sel !== ~RESET_CODE)
      fail($sformatf("SEL %b after a write of %b", sel, ~RESET_CODE));
    wait_edges(8);
    #(0.25 * CLOCK_NS);
    if (en !== 1'b1 || sample !== 1'b1)
      fail($sformatf("EN %b and SAMPLE %b in the write's window, expected both high", en, sample));
    rst_n = 1'b0;
    check_reset_values("reset with the clock running");
    wait_edges(5);
    #(0.25 * CLOCK_NS);
    rst_n = 1'b1;
    wait_en_rise(6, taken);
    if (taken != 3)
      fail($sformatf("EN rose on rising edge %0d after the second release, expected the third", taken));

    // Clock stopped high in a window, then reset with no clock
    wait_edges(10);
    #(0.1 * CLOCK_NS);
    clock_on = 1'b0;
    #(1.0 * CLOCK_NS);
    if (en !== 1'b1 || sample !== 1'b1)
      fail($sformatf("EN %b and SAMPLE %b with the clock stopped in a window, expected both high", en, sample));
    rst_n = 1'b0;
    check_reset_values("reset with the clock stopped high");
    #(3.0 * CLOCK_NS);
    clk = 1'b0;
    #(CLOCK_NS / 2.0);
    clock_on = 1'b1;
    wait_edges(3);
    #(0.25 * CLOCK_NS);
    rst_n = 1'b1;
    wait_en_rise(6, taken);
    if (taken != 3)
      fail($sformatf("EN rose on rising edge %0d after the third release, expected the third", taken));
    wait_edges(PERIOD + 40);

    // Short windows of 1024 cycles, then reset with the clock running while
    // EN and SAMPLE are high in a short periodic window. The window at release
    // is full, and the next comes 1024 cycles later.
    #(0.25 * CLOCK_NS);
    code    = ~RESET_CODE;
    period  = 2'd0;
    short   = 1'b1;
    code_we = 1'b1;
    wait_edges(5);
    #(0.25 * CLOCK_NS);
    code_we = 1'b0;
    period  = 2'bxx;
    short   = 1'bx;
    wait_edges(30);
    wait_en_rise(PERIOD + 10, taken);
    wait_edges(4);
    #(0.25 * CLOCK_NS);
    if (en !== 1'b1 || sample !== 1'b1 || dut.short_window !== 1'b1)
      fail($sformatf("EN %b, SAMPLE %b and short window %b at cycle 5 of the periodic window, expected all high",
                     en, sample, dut.short_window));
    rst_n = 1'b0;
    check_reset_values("reset in a short window");
    check_registers("reset in a short window");
    if (dut.period_mode !== 2'd0 || dut.short_mode !== 1'b0)
      fail($sformatf("mode %b%b in reset, expected 000", dut.period_mode, dut.short_mode));
    wait_edges(5);
    #(0.25 * CLOCK_NS);
    rst_n = 1'b1;
    wait_en_rise(6, taken);
    if (taken != 3)
      fail($sformatf("EN rose on rising edge %0d after the fourth release, expected the third", taken));
    measure_en(taken);
    if (taken != 23)
      fail($sformatf("EN high for %0d more edges in the window after the fourth release, expected 23", taken));
    wait_en_rise(PERIOD + 10, taken);
    if (taken != PERIOD - 24)
      fail($sformatf("next window %0d edges after the end of the first, expected %0d", taken, PERIOD - 24));
    check_registers("after the fourth release");
    wait_edges(40);

    watching = 1'b0;
    if (in_reset == 0 || moments < 2 * PERIOD)
      fail($sformatf("only %0d moments read, %0d of them in reset", moments, in_reset));
    $display("note  RESET_CODE %0d: %0d moments read, %0d of them in reset", RESET_CODE, moments, in_reset);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
