// ------------------------------------------------------------------------------
// wh_sequencer.sv   refresh window sequencer
// ------------------------------------------------------------------------------

module wh_sequencer #(
  parameter int          PERIOD           = 1024,
  parameter int          SAMPLE_ON        = 6,
  parameter int          SAMPLE_OFF       = 19,
  parameter int          EN_OFF           = 24,
  parameter int          SHORT_SAMPLE_ON  = 4,
  parameter int          SHORT_SAMPLE_OFF = 7,
  parameter int          SHORT_EN_OFF     = 12,
  parameter logic [5:0]  RESET_CODE       = 6'd0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  code,
  input  logic [1:0]  period,
  input  logic        short,
  input  logic        code_we,
  output logic        en,
  output logic        sample,
  output logic [5:0]  sel
);

  // PERIOD is the shortest refresh period, and period[1:0] multiplies it by
  // 1, 2, 4 or 8, so the counter has three bits above it.
  localparam int BASE_WIDTH = $clog2(PERIOD);
  localparam int WIDTH      = BASE_WIDTH + 3;

  localparam logic [BASE_WIDTH-1:0] SAMPLE_ON_LAST        = BASE_WIDTH'(SAMPLE_ON - 1);
  localparam logic [BASE_WIDTH-1:0] SAMPLE_OFF_LAST       = BASE_WIDTH'(SAMPLE_OFF - 1);
  localparam logic [BASE_WIDTH-1:0] EN_OFF_LAST           = BASE_WIDTH'(EN_OFF - 1);
  localparam logic [BASE_WIDTH-1:0] SHORT_SAMPLE_ON_LAST  = BASE_WIDTH'(SHORT_SAMPLE_ON - 1);
  localparam logic [BASE_WIDTH-1:0] SHORT_SAMPLE_OFF_LAST = BASE_WIDTH'(SHORT_SAMPLE_OFF - 1);
  localparam logic [BASE_WIDTH-1:0] SHORT_EN_OFF_LAST     = BASE_WIDTH'(SHORT_EN_OFF - 1);

  // Parameter checks
  // SAMPLE may not rise before cycle 4, the amplifier's arrival from the park.
  // It falls 5 cycles before EN, because a lead of exactly 4 cycles is lost by
  // the skew between the two edges.
  if (SAMPLE_ON < 4 || SAMPLE_ON >= SAMPLE_OFF || SAMPLE_OFF + 5 > EN_OFF || EN_OFF >= PERIOD) begin : bad_timing
    $error("wh_sequencer: SAMPLE must rise at cycle 4 or later and fall 5 cycles before EN, inside the period");
  end

  if (SHORT_SAMPLE_ON < 4 || SHORT_SAMPLE_OFF < SHORT_SAMPLE_ON + 3 || SHORT_SAMPLE_OFF + 5 > SHORT_EN_OFF ||
      SHORT_EN_OFF > 12 || SHORT_EN_OFF > EN_OFF) begin : bad_short_timing
    $error("wh_sequencer: the short window must fit in 12 cycles, sample for 3, and drop SAMPLE 5 cycles before EN");
  end

  if (PERIOD != (1 << BASE_WIDTH) || PERIOD < 32) begin : bad_period
    $error("wh_sequencer: PERIOD must be a power of two and at least 32");
  end

  // ------------------------------------------------------------------------------
  // Clocks
  // ------------------------------------------------------------------------------
  // Only the first counter stage and the main gate run on clk. The window
  // flops run on the main gate, and the synchroniser and the code registers on
  // gates behind it. Every gated register's next state equals its present one
  // on each edge that its gate removes.
  logic main_clk;
  logic sync_clk;
  logic code_clk;
  logic main_enable;
  logic sync_enable;
  logic code_enable;

  wh_clock_gate main_gate (
    .clk       (clk),
    .enable    (main_enable),
    .gated_clk (main_clk)
  );

  wh_clock_gate sync_gate (
    .clk       (main_clk),
    .enable    (sync_enable),
    .gated_clk (sync_clk)
  );

  wh_clock_gate code_gate (
    .clk       (main_clk),
    .enable    (code_enable),
    .gated_clk (code_clk)
  );

  // ------------------------------------------------------------------------------
  // Reset synchroniser
  // ------------------------------------------------------------------------------
  // Stages 0 and 1 release the internal reset. Stages 2 to 4 keep the
  // synchroniser's gate open for three edges after that release, so that a
  // strobe still high then is sampled although no edge was caught.
  logic [4:0] reset_sync;
  logic       reset_n;
  logic       waking;

  always_ff @(posedge sync_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[3:0], 1'b1};
  end

  assign reset_n = reset_sync[1];
  assign waking  = !reset_sync[4];

  // ------------------------------------------------------------------------------
  // Write strobe catcher
  // ------------------------------------------------------------------------------
  // The catcher only wakes the synchroniser, which samples the level of
  // code_we. Its clear is released one edge before the synchroniser may stop,
  // so a strobe that rises while the clear is held is still sampled.
  logic caught;
  logic catch_clear;
  logic clear_request;
  logic clear_hold;

  assign catch_clear = !reset_n || clear_request;

  always_ff @(posedge code_we or posedge catch_clear) begin
    if (catch_clear)
      caught <= 1'b0;
    else
      caught <= 1'b1;
  end

  // ------------------------------------------------------------------------------
  // Write strobe synchroniser and rise detector
  // ------------------------------------------------------------------------------
  // The host keeps code_we high for at least 4 cycles and low for at least 2,
  // holds code and the mode while code_we is high, and starts no strobe before
  // the third cycle after reset release. The edge that detects a rise comes
  // at most 3 cycles after it, while code is still valid.
  logic [1:0] write_sync;
  logic       write_last;
  logic       write_rise;
  logic       load;

  always_ff @(posedge sync_clk or negedge reset_n) begin
    if (!reset_n) begin
      write_sync    <= 2'b00;
      write_last    <= 1'b0;
      clear_request <= 1'b0;
      clear_hold    <= 1'b0;
      load          <= 1'b0;
    end else begin
      write_sync    <= {write_sync[0], code_we};
      write_last    <= write_sync[1];
      clear_request <= caught;
      clear_hold    <= clear_request;
      load          <= write_rise;
    end
  end

  assign write_rise = write_sync[1] & ~write_last;

  // Open from the caught edge until both stages and the previous value read
  // 0 and the catcher has been cleared
  assign sync_enable = waking || caught || clear_request || clear_hold ||
                       write_sync[0] || write_sync[1] || write_last;

  // ------------------------------------------------------------------------------
  // Window restart
  // ------------------------------------------------------------------------------
  // restart holds the counter at cycle 0 from the falling edge after a write's
  // detecting edge to the falling edge after the next, so the window starts on
  // that next rising edge. Reset holds it until the falling edge after the
  // first rising edge that follows the release. The clear of the ripple stages
  // is therefore released half a cycle away from every rising edge.
  logic restart;

  always_ff @(negedge sync_clk or negedge reset_n) begin
    if (!reset_n)
      restart <= 1'b1;
    else
      restart <= load || !reset_sync[2];
  end

  // ------------------------------------------------------------------------------
  // Period counter
  // ------------------------------------------------------------------------------
  // A ripple counter: each stage is clocked by the inverted output of the one
  // before, so only stage 0 runs at 1 MHz. In synthesis the stages are kit
  // flops with both outputs and a clock buffer after each, because the
  // constraints put a generated clock on every buffer. The flow's repair of
  // clock inverters cannot take an inverter that carries a generated clock.
  wire  [WIDTH-1:0] count;
  wire  [WIDTH-1:0] stage_clk;
  logic             restart_n;

  assign stage_clk[0] = clk;
  assign restart_n    = !restart;

  for (genvar k = 0; k < WIDTH; k++) begin : ripple
    logic stage;
    logic stage_n;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dfrbp_1 flop (
      .CLK     (stage_clk[k]),
      .D       (stage_n),
      .RESET_B (restart_n),
      .Q       (stage),
      .Q_N     (stage_n)
    );

    if (k + 1 < WIDTH) begin : next
      sky130_fd_sc_hd__clkbuf_1 buffer (
        .A (stage_n),
        .X (stage_clk[k + 1])
      );
    end
`else
    always_ff @(posedge stage_clk[k] or negedge restart_n) begin
      if (!restart_n)
        stage <= 1'b0;
      else
        stage <= stage_n;
    end

    assign stage_n = ~stage;

    if (k + 1 < WIDTH) begin : next
      assign stage_clk[k + 1] = stage_n;
    end
`endif

    assign count[k] = stage;
  end

  // ------------------------------------------------------------------------------
  // Window decode
  // ------------------------------------------------------------------------------
  // The counter runs through 8 x PERIOD cycles, a multiple of every period,
  // so the place in the period is the count with the unused upper bits left
  // out. Each flop below takes the state of the cycle after the coming edge.
  logic [5:0]            code_held;
  logic [1:0]            period_held;
  logic                  short_held;
  logic [1:0]            period_mode;
  logic                  short_mode;
  logic                  short_window;
  logic [BASE_WIDTH-1:0] position;
  logic [2:0]            upper;
  logic [2:0]            upper_used;
  logic                  wrap;
  logic                  first_block;
  logic                  en_next;
  logic                  sample_next;
  logic [BASE_WIDTH-1:0] sample_on_last;
  logic [BASE_WIDTH-1:0] sample_off_last;
  logic [BASE_WIDTH-1:0] en_off_last;

  assign position   = count[BASE_WIDTH-1:0];
  assign upper      = count[WIDTH-1:BASE_WIDTH];
  assign upper_used = 3'((4'b0001 << period_mode) - 1'b1);

  assign wrap        = &position && (upper & upper_used) == upper_used;
  assign first_block = (upper & upper_used) == 3'b000;

  assign sample_on_last  = short_window ? SHORT_SAMPLE_ON_LAST  : SAMPLE_ON_LAST;
  assign sample_off_last = short_window ? SHORT_SAMPLE_OFF_LAST : SAMPLE_OFF_LAST;
  assign en_off_last     = short_window ? SHORT_EN_OFF_LAST     : EN_OFF_LAST;

  assign en_next     = restart || wrap || (first_block && position < en_off_last);
  assign sample_next = !write_rise && !restart && first_block &&
                       position >= sample_on_last && position < sample_off_last;

  // ------------------------------------------------------------------------------
  // Window timer
  // ------------------------------------------------------------------------------
  // A detected write forces SAMPLE low on its own edge and restarts the
  // window on the next, when SEL is loaded. A restarted window is always
  // full, and only a window reached by the count takes the short timing.
  logic window_enable;

  assign window_enable = !reset_n || en || wrap || restart;
  assign main_enable   = sync_enable || window_enable;

  always_ff @(posedge main_clk or negedge reset_n) begin
    if (!reset_n) begin
      en           <= 1'b0;
      sample       <= 1'b0;
      short_window <= 1'b0;
    end else begin
      en     <= en_next;
      sample <= sample_next;
      if (restart)
        short_window <= 1'b0;
      else if (wrap)
        short_window <= short_mode;
    end
  end

  // ------------------------------------------------------------------------------
  // Code and mode registers
  // ------------------------------------------------------------------------------
  assign code_enable = !reset_n || write_rise || restart;

  always_ff @(posedge code_clk or negedge reset_n) begin
    if (!reset_n) begin
      code_held   <= RESET_CODE;
      period_held <= 2'd0;
      short_held  <= 1'b0;
      sel         <= RESET_CODE;
      period_mode <= 2'd0;
      short_mode  <= 1'b0;
    end else begin
      if (write_rise) begin
        code_held   <= code;
        period_held <= period;
        short_held  <= short;
      end
      if (restart) begin
        sel         <= code_held;
        period_mode <= period_held;
        short_mode  <= short_held;
      end
    end
  end

endmodule
