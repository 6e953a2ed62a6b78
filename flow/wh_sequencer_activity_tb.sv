// ------------------------------------------------------------------------------
// wh_sequencer_activity_tb.sv   gate-level activity of the routed sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module wh_sequencer_activity_tb;

  localparam real PERIOD_NS = 1000.0;
  localparam int  WINDOW    = 1024;
  localparam int  PERIODS   = 2;
  localparam      CODE      = 6'd37;

  logic       clk     = 1'b0;
  logic       rst_n   = 1'b0;
  logic [5:0] code    = CODE;
  logic [1:0] period  = 2'd0;
  logic       short   = 1'b0;
  logic       code_we = 1'b0;
  logic       en;
  logic       sample;
  logic [5:0] sel;

  string      vcd;
  int         windows = 0;
  int         samples = 0;

  wh_sequencer dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  always @(posedge en)     windows++;
  always @(posedge sample) samples++;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd=FILE given");

    // Reset and one code write in the default mode, period 1024 and full
    // windows
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (8) @(negedge clk);
    code_we = 1'b1;
    repeat (4) @(negedge clk);
    code_we = 1'b0;

    // Steady state
    // The dump starts and ends mid-cycle, so it holds whole clock periods and
    // exactly PERIODS periodic windows, with every host input static.
    repeat (WINDOW + 64) @(negedge clk);
    windows = 0;
    samples = 0;
    $dumpfile(vcd);
    $dumpvars(2, dut);
    repeat (PERIODS * WINDOW) @(negedge clk);

    if (windows != PERIODS || samples != PERIODS || sel !== CODE)
      $fatal(1, "%0d windows, %0d samples and sel %b over %0d periods", windows, samples, sel, PERIODS);
    $display("activity_windows = %0d", windows);
    $finish;
  end

endmodule
