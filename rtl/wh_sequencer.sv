// ------------------------------------------------------------------------------
// wh_sequencer.sv   refresh window sequencer
// ------------------------------------------------------------------------------

module wh_sequencer #(
  parameter int          PERIOD     = 1024,
  parameter int          SAMPLE_ON  = 6,
  parameter int          SAMPLE_OFF = 19,
  parameter int          EN_OFF     = 24,
  parameter logic [5:0]  RESET_CODE = 6'd0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  code,
  input  logic        code_we,
  output logic        en,
  output logic        sample,
  output logic [5:0]  sel
);

  localparam int WIDTH = $clog2(PERIOD);

  localparam logic [WIDTH-1:0] LAST_CYCLE       = WIDTH'(PERIOD - 1);
  localparam logic [WIDTH-1:0] SAMPLE_ON_CYCLE  = WIDTH'(SAMPLE_ON);
  localparam logic [WIDTH-1:0] SAMPLE_OFF_CYCLE = WIDTH'(SAMPLE_OFF);
  localparam logic [WIDTH-1:0] EN_OFF_CYCLE     = WIDTH'(EN_OFF);

  // Parameter checks
  if (SAMPLE_ON >= SAMPLE_OFF || SAMPLE_OFF + 4 > EN_OFF || EN_OFF >= PERIOD) begin : bad_timing
    $error("wh_sequencer: SAMPLE must close inside the window and fall 4 cycles before EN");
  end

  logic [WIDTH-1:0] cycle;
  logic [WIDTH-1:0] cycle_next;

  // Window counter
  // The counter leaves reset on the last cycle of a period, so the first
  // clock edge after reset release starts a window like any other.
  always_comb begin
    if (code_we || cycle == LAST_CYCLE)
      cycle_next = '0;
    else
      cycle_next = cycle + 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle  <= LAST_CYCLE;
      en     <= 1'b0;
      sample <= 1'b0;
      sel    <= RESET_CODE;
    end else begin
      cycle  <= cycle_next;
      en     <= cycle_next < EN_OFF_CYCLE;
      sample <= cycle_next >= SAMPLE_ON_CYCLE && cycle_next < SAMPLE_OFF_CYCLE;
      if (code_we)
        sel <= code;
    end
  end

endmodule
