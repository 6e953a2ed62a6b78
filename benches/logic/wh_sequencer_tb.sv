// ------------------------------------------------------------------------------
// wh_sequencer_tb.sv   self-checking bench of the sequencer and model
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

// Host actions wait for computed times
/* verilator lint_off ZERODLY */

module wh_sequencer_tb;

  // ------------------------------------------------------------------------------
  // Settings
  // ------------------------------------------------------------------------------
  // RESET_CODE is not 0 here, so that a reset can be told apart from a write of
  // code 0. The reset test also runs the default.
  localparam logic [5:0] RESET_CODE       = 6'd11;
  localparam int         PERIOD           = 1024;
  localparam int         SAMPLE_ON        = 6;
  localparam int         SAMPLE_OFF       = 19;
  localparam int         EN_OFF           = 24;
  localparam int         SHORT_SAMPLE_ON  = 4;
  localparam int         SHORT_SAMPLE_OFF = 7;
  localparam int         SHORT_EN_OFF     = 12;

  localparam real        CLOCK_NS         = 1000.0;
  localparam real        READ_DELAY_NS    = 50.0;
  localparam real        LSB_V            = 0.6 / 64.0;
  localparam real        HOLD_TOLERANCE_V = 0.5 * LSB_V;

  localparam real        HOST_CLOCK_NS    = 1000.0 / 7.3;
  localparam int         carry_cycles [5] = '{63, 127, 255, 511, 1000};
  localparam int         HOST_SEED        = 20240611;

  localparam int         MAX_EDGES        = 110000;
  localparam int         MAX_WRITES       = 200;
  localparam int         MAX_RESETS       = 20;
  localparam int         MAX_CASES        = 80;
  localparam int         MAX_EVENTS       = MAX_WRITES + MAX_RESETS;

  // ------------------------------------------------------------------------------
  // Design and model
  // ------------------------------------------------------------------------------
  logic       clk     = 1'b0;
  logic       rst_n   = 1'b1;
  logic [5:0] code    = 6'd0;
  logic [1:0] period  = 2'd0;
  logic       short   = 1'b0;
  logic       code_we = 1'b0;
  logic       en;
  logic       sample;
  logic [5:0] sel;
  real        hold_v;
  real        aout_v;

  wh_sequencer #(
    .PERIOD           (PERIOD),
    .SAMPLE_ON        (SAMPLE_ON),
    .SAMPLE_OFF       (SAMPLE_OFF),
    .EN_OFF           (EN_OFF),
    .SHORT_SAMPLE_ON  (SHORT_SAMPLE_ON),
    .SHORT_SAMPLE_OFF (SHORT_SAMPLE_OFF),
    .SHORT_EN_OFF     (SHORT_EN_OFF),
    .RESET_CODE       (RESET_CODE)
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

  windowhold_dac_model model (
    .en      (en),
    .sample  (sample),
    .sel     (sel),
    .hold_v  (hold_v),
    .aout_v  (aout_v)
  );

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // ------------------------------------------------------------------------------
  // Failure count
  // ------------------------------------------------------------------------------
  int    failures = 0;
  string case_name [MAX_CASES];
  int    case_index = 0;

  function automatic void fail(input int which_case, input string message);
    failures++;
    $display("FAIL  %s: %s", case_name[which_case], message);
  endfunction

  task automatic begin_case(input string name);
    if (case_index + 1 < MAX_CASES)
      case_index++;
    case_name[case_index] = name;
    $display("case  %s", name);
  endtask

  // ------------------------------------------------------------------------------
  // Output log, one entry a rising edge
  // ------------------------------------------------------------------------------
  // Edge n is at CLOCK_NS / 2 + n * CLOCK_NS, and the outputs are read
  // READ_DELAY_NS after it. Only rst_n acts on them between edges, and it
  // never moves in that span.
  int         logged = 0;
  bit         en_log     [MAX_EDGES];
  bit         sample_log [MAX_EDGES];
  logic [5:0] sel_log    [MAX_EDGES];
  bit         reset_log  [MAX_EDGES];
  real        hold_log   [MAX_EDGES];
  int         case_log   [MAX_EDGES];
  logic [2:0] mode_log   [MAX_EDGES];

  function automatic real edge_time(input int index);
    return CLOCK_NS / 2.0 + CLOCK_NS * index;
  endfunction

  function automatic int last_edge();
    return $rtoi(($realtime - CLOCK_NS / 2.0) / CLOCK_NS + 1e-6);
  endfunction

  always @(posedge clk) begin
    #(READ_DELAY_NS);
    if (logged < MAX_EDGES) begin
      en_log[logged]     = en;
      sample_log[logged] = sample;
      sel_log[logged]    = sel;
      reset_log[logged]  = !rst_n;
      hold_log[logged]   = hold_v;
      case_log[logged]   = case_index;
      mode_log[logged]   = {dut.period_mode, dut.short_mode};
      logged++;
    end
  end

  // ------------------------------------------------------------------------------
  // Output edges away from the clock
  // ------------------------------------------------------------------------------
  // Every output is a flop, so it may move only on a rising clock edge or when
  // rst_n is asserted.
  real last_clock_ns    = -1.0;
  real last_reset_ns    = -1.0;
  real en_change_ns     = -1.0;
  real sample_change_ns = -1.0;
  bit  watching         = 1'b0;
  int  output_moves     = 0;

  always @(posedge clk) last_clock_ns = $realtime;
  always @(negedge rst_n) last_reset_ns = $realtime;

  // Event controls inside the body, because a simulator may treat a plain
  // sensitivity list as combinational logic and drop it.
  always begin
    @(en);
    en_change_ns = $realtime;
  end

  always begin
    @(sample);
    sample_change_ns = $realtime;
  end

  always begin
    @(en or sample or sel);
    if (watching) begin
      output_moves++;
      if ($realtime != last_clock_ns && $realtime != last_reset_ns)
        fail(case_index, $sformatf("an output moved at %0.3f us, away from a clock edge and from reset",
                                   $realtime / 1000.0));
    end
  end

  // ------------------------------------------------------------------------------
  // Host actions
  // ------------------------------------------------------------------------------
  int         writes = 0;
  real        write_rise   [MAX_WRITES];
  real        write_fall   [MAX_WRITES];
  logic [5:0] write_value  [MAX_WRITES];
  logic [1:0] write_period [MAX_WRITES];
  bit         write_short  [MAX_WRITES];
  int         write_case   [MAX_WRITES];
  int         write_window [MAX_WRITES];
  int         write_cycle  [MAX_WRITES];

  int         resets = 0;
  real        reset_fall   [MAX_RESETS];
  real        reset_rise   [MAX_RESETS];
  int         reset_case   [MAX_RESETS];

  // Edges from the first edge after a strobe's rise to its window start. It is
  // learned from the first write and only aims the later strobes.
  int         start_latency = 3;

  task automatic wait_until(input real time_ns);
    if (time_ns > $realtime)
      #(time_ns - $realtime);
  endtask

  task automatic wait_edges(input int count);
    wait_until(edge_time(last_edge() + count) + READ_DELAY_NS + 1.0);
  endtask

  // Next moment at the given fraction of a cycle after a rising edge
  task automatic wait_phase(input real fraction);
    real target;
    target = edge_time(last_edge()) + fraction * CLOCK_NS;
    if (target <= $realtime)
      target += CLOCK_NS;
    wait_until(target);
  endtask

  // Raises code_we with the code and mode, holds it for high_ns, then drops
  // it. With change_at_fall the code and mode move to their complements at
  // the very instant that code_we falls, the latest that the host timing
  // allows. An aimed strobe names the window and the cycle at which it is
  // meant to be detected.
  task automatic strobe_aimed(input logic [5:0] value, input logic [1:0] period_value,
                              input bit short_value, input real high_ns, input bit change_at_fall,
                              input int window_start, input int cycle);
    int index;
    index = writes;
    if (writes < MAX_WRITES)
      writes++;
    code    = value;
    period  = period_value;
    short   = short_value;
    code_we = 1'b1;
    write_rise[index]   = $realtime;
    write_fall[index]   = 1e30;
    write_value[index]  = value;
    write_period[index] = period_value;
    write_short[index]  = short_value;
    write_case[index]   = case_index;
    write_window[index] = window_start;
    write_cycle[index]  = cycle;
    #(high_ns);
    code_we = 1'b0;
    if (change_at_fall) begin
      code   = ~value;
      period = ~period_value;
      short  = ~short_value;
    end
    write_fall[index] = $realtime;
  endtask

  task automatic strobe_mode(input logic [5:0] value, input logic [1:0] period_value,
                             input bit short_value, input real high_ns, input bit change_at_fall);
    strobe_aimed(value, period_value, short_value, high_ns, change_at_fall, -1, -1);
  endtask

  // Default mode: period 1024, full windows
  task automatic strobe(input logic [5:0] value, input real high_ns, input bit change_at_fall);
    strobe_mode(value, 2'd0, 1'b0, high_ns, change_at_fall);
  endtask

  // A pulse on code_we that is no write
  task automatic glitch(input real high_ns);
    code_we = 1'b1;
    #(high_ns);
    code_we = 1'b0;
  endtask

  // Strobe of the given width, rising at a phase of the cycle after edge_index
  task automatic strobe_after(input int edge_index, input real fraction, input logic [5:0] value,
                              input real high_ns, input bit change_at_fall);
    wait_until(edge_time(edge_index) + fraction * CLOCK_NS);
    strobe(value, high_ns, change_at_fall);
  endtask

  task automatic assert_reset();
    int index;
    index = resets;
    if (resets < MAX_RESETS)
      resets++;
    rst_n = 1'b0;
    reset_fall[index] = $realtime;
    reset_rise[index] = 1e30;
    reset_case[index] = case_index;
  endtask

  task automatic release_reset();
    rst_n = 1'b1;
    reset_rise[resets - 1] = $realtime;
  endtask

  // Edge index of the next rise of EN, read from the log
  task automatic next_en_rise(output int index);
    int from;
    from  = logged;
    index = -1;
    while (index < 0) begin
      if (logged >= MAX_EDGES) begin
        index = logged - 1;
        return;
      end
      wait_edges(1);
      for (int n = (from > 0 ? from : 1); n < logged; n++)
        if (index < 0 && en_log[n] && !en_log[n - 1] && !reset_log[n])
          index = n;
      from = logged;
    end
  endtask

  // Edge index of the last rise of EN in the log
  function automatic int last_en_rise();
    for (int n = logged - 1; n > 0; n--)
      if (en_log[n] && !en_log[n - 1] && !reset_log[n])
        return n;
    return -1;
  endfunction

  // Detected at window cycle c means the edge that ends cycle c - 1 acts on the
  // write, and the window restarts one edge later.
  task automatic write_mode_at_cycle(input int window_start, input int cycle, input real fraction,
                                     input logic [5:0] value, input logic [1:0] period_value,
                                     input bit short_value);
    int first_edge;
    first_edge = window_start + cycle + 1 - start_latency;
    wait_until(edge_time(first_edge - 1) + fraction * CLOCK_NS);
    strobe_aimed(value, period_value, short_value, 5.0 * CLOCK_NS, 1'b0, window_start, cycle);
  endtask

  task automatic write_at_cycle(input int window_start, input int cycle, input real fraction,
                                input logic [5:0] value);
    write_mode_at_cycle(window_start, cycle, fraction, value, 2'd0, 1'b0);
  endtask

  // ------------------------------------------------------------------------------
  // Expected outputs
  // ------------------------------------------------------------------------------
  // Each write and each reset release starts a full window at an edge chosen
  // from the edges that the timing allows, the one that fits the outputs
  // best. Windows then repeat at the period of the mode that the write set
  // (1024 cycles after a reset), short if the mode says so. A write's own
  // edge forces SAMPLE low one edge before its window starts.
  //
  // An event's code packs the mode above the 6 code bits: period in bits 7:6
  // and short in bit 8.
  int         start_code     [MAX_EDGES];
  bit         start_by_write [MAX_EDGES];
  bit         expect_known   [MAX_EDGES];
  bit         expect_en      [MAX_EDGES];
  bit         expect_sample  [MAX_EDGES];
  logic [5:0] expect_sel     [MAX_EDGES];
  int         expect_start   [MAX_EDGES];
  bit         expect_short   [MAX_EDGES];
  int         expect_period  [MAX_EDGES];

  function automatic int pack_mode(input logic [5:0] value, input logic [1:0] period_value,
                                   input bit short_value);
    return int'(value) + 64 * int'(period_value) + 256 * int'(short_value);
  endfunction

  function automatic string kind_of(input bit short_window);
    string kind;
    kind = short_window ? "short" : "full";
    return kind;
  endfunction

  function automatic int sample_on_of(input bit short_window);
    return short_window ? SHORT_SAMPLE_ON : SAMPLE_ON;
  endfunction

  function automatic int sample_off_of(input bit short_window);
    return short_window ? SHORT_SAMPLE_OFF : SAMPLE_OFF;
  endfunction

  function automatic int en_off_of(input bit short_window);
    return short_window ? SHORT_EN_OFF : EN_OFF;
  endfunction

  function automatic void build_expectation();
    int         start;
    int         cycle;
    int         period_cycles;
    bit         short_mode;
    bit         short_window;
    bit         known;
    logic [5:0] current;
    start         = -1;
    known         = 1'b0;
    current       = RESET_CODE;
    period_cycles = PERIOD;
    short_mode    = 1'b0;
    short_window  = 1'b0;
    for (int n = 0; n < logged; n++) begin
      if (reset_log[n]) begin
        known         = 1'b1;
        start         = -1;
        current       = RESET_CODE;
        period_cycles = PERIOD;
        short_mode    = 1'b0;
      end else if (start_code[n] >= 0) begin
        start         = n;
        current       = 6'(start_code[n] % 64);
        period_cycles = PERIOD << ((start_code[n] / 64) % 4);
        short_mode    = start_code[n] >= 256;
        short_window  = 1'b0;
      end else if (start >= 0 && n - start == period_cycles) begin
        start        = n;
        short_window = short_mode;
      end
      expect_known[n]  = known;
      expect_start[n]  = start;
      expect_sel[n]    = current;
      expect_short[n]  = short_window;
      expect_period[n] = period_cycles;
      if (start < 0) begin
        expect_en[n]     = 1'b0;
        expect_sample[n] = 1'b0;
      end else begin
        cycle            = n - start;
        expect_en[n]     = cycle < en_off_of(short_window);
        expect_sample[n] = cycle >= sample_on_of(short_window) && cycle < sample_off_of(short_window) &&
                           !(n + 1 < logged && start_by_write[n + 1]);
      end
    end
  endfunction

  function automatic int differences(input int from, input int to);
    int count;
    count = 0;
    for (int n = (from > 0 ? from : 0); n <= to && n < logged; n++)
      if (expect_known[n] && (en_log[n] != expect_en[n] || sample_log[n] != expect_sample[n] ||
                              sel_log[n] != expect_sel[n]))
        count++;
    return count;
  endfunction

  // Window-start events: resets first by their place in time, then writes
  int         events = 0;
  real        event_low     [MAX_EVENTS];
  real        event_high    [MAX_EVENTS];
  int         event_code    [MAX_EVENTS];
  bit         event_write   [MAX_EVENTS];
  int         event_source  [MAX_EVENTS];
  int         event_edge    [MAX_EVENTS];
  int         event_misfit  [MAX_EVENTS];
  bit         event_tied    [MAX_EVENTS];
  bit         write_ignored [MAX_WRITES];

  function automatic void add_event(input real low, input real high, input int value,
                                    input bit by_write, input int source);
    int place;
    place = events;
    while (place > 0 && event_low[place - 1] > low) begin
      event_low[place]    = event_low[place - 1];
      event_high[place]   = event_high[place - 1];
      event_code[place]   = event_code[place - 1];
      event_write[place]  = event_write[place - 1];
      event_source[place] = event_source[place - 1];
      place--;
    end
    event_low[place]    = low;
    event_high[place]   = high;
    event_code[place]   = value;
    event_write[place]  = by_write;
    event_source[place] = source;
    events++;
  endfunction

  function automatic int first_edge_from(input real time_ns);
    int index;
    index = $rtoi($ceil((time_ns - CLOCK_NS / 2.0) / CLOCK_NS - 1e-6));
    return index < 0 ? 0 : index;
  endfunction

  function automatic int last_edge_to(input real time_ns);
    return $rtoi($floor((time_ns - CLOCK_NS / 2.0) / CLOCK_NS + 1e-6));
  endfunction

  function automatic void collect_events();
    bit ignored;
    real low, high;
    for (int r = 0; r < resets; r++)
      if (reset_rise[r] < 1e29)
        add_event(reset_rise[r] + 2.0 * CLOCK_NS, reset_rise[r] + 4.0 * CLOCK_NS,
                  pack_mode(RESET_CODE, 2'd0, 1'b0), 1'b0, r);

    // A strobe that rises during reset counts from the release, or not at all
    // if it has ended by then.
    for (int w = 0; w < writes; w++) begin
      ignored = 1'b0;
      low  = write_rise[w] + 2.0 * CLOCK_NS;
      high = write_rise[w] + 4.0 * CLOCK_NS;
      for (int r = 0; r < resets; r++)
        if (write_rise[w] >= reset_fall[r] && write_rise[w] < reset_rise[r]) begin
          if (write_fall[w] <= reset_rise[r])
            ignored = 1'b1;
          low  = reset_rise[r] + 2.0 * CLOCK_NS;
          high = reset_rise[r] + 6.0 * CLOCK_NS;
        end
      write_ignored[w] = ignored;
      if (!ignored)
        add_event(low, high, pack_mode(write_value[w], write_period[w], write_short[w]), 1'b1, w);
    end
  endfunction

  function automatic void place_windows();
    int chosen, best, misfit, first, last, span_end, next_first, previous;
    for (int n = 0; n < MAX_EDGES; n++) begin
      start_code[n]     = -1;
      start_by_write[n] = 1'b0;
    end
    previous = -1;
    for (int e = 0; e < events; e++) begin
      first = first_edge_from(event_low[e]);
      last  = last_edge_to(event_high[e]);
      if (first <= previous)
        first = previous + 1;
      if (last >= logged)
        last = logged - 1;
      event_edge[e]   = -1;
      event_misfit[e] = 0;
      if (first > last)
        continue;

      span_end = last + EN_OFF + 1;
      if (e + 1 < events) begin
        next_first = first_edge_from(event_low[e + 1]);
        if (next_first - 2 < span_end)
          span_end = next_first - 2;
      end
      for (int n = first; n <= span_end && n < logged; n++)
        if (reset_log[n]) begin
          span_end = n - 1;
          break;
        end
      if (span_end < last)
        span_end = last;

      chosen = first;
      best   = -1;
      event_tied[e] = 1'b0;
      for (int n = first; n <= last; n++) begin
        start_code[n]     = event_code[e];
        start_by_write[n] = event_write[e];
        build_expectation();
        misfit = differences(first - 1, span_end);
        start_code[n]     = -1;
        start_by_write[n] = 1'b0;
        if (best >= 0 && misfit == best)
          event_tied[e] = 1'b1;
        if (best < 0 || misfit < best) begin
          best          = misfit;
          chosen        = n;
          event_tied[e] = 1'b0;
        end
      end
      start_code[chosen]     = event_code[e];
      start_by_write[chosen] = event_write[e];
      event_edge[e]          = chosen;
      event_misfit[e]        = best;
      previous               = chosen;
    end
    build_expectation();
  endfunction

  // ------------------------------------------------------------------------------
  // Checks on the log
  // ------------------------------------------------------------------------------
  function automatic string level(input bit value);
    return value ? "high" : "low";
  endfunction

  // Write latency and the code that each write leaves on SEL
  function automatic void check_writes();
    int  w, start;
    real latency, shortest, longest;
    shortest = 1e9;
    longest  = 0.0;
    for (int e = 0; e < events; e++) begin
      w = event_source[e];
      if (event_write[e]) begin
        start = event_edge[e];
        if (start < 0) begin
          fail(write_case[w], $sformatf("write of code %0d at %0.3f us has no edge 2 to 4 cycles later in the run",
                                        write_value[w], write_rise[w] / 1000.0));
        end else if (event_misfit[e] > 0) begin
          fail(write_case[w], $sformatf("write of code %0d at %0.3f us: no window start 2 to 4 cycles later fits the outputs, the best fit differs in %0d cycles",
                                        write_value[w], write_rise[w] / 1000.0, event_misfit[e]));
        end else if (sel_log[start] != write_value[w]) begin
          fail(write_case[w], $sformatf("write of code %0d: SEL reads %0d at its window start",
                                        write_value[w], sel_log[start]));
        end
        if (start >= 0 && write_cycle[w] >= 0) begin
          if (start - 1 - write_window[w] != write_cycle[w])
            fail(write_case[w], $sformatf("write aimed at window cycle %0d was detected at cycle %0d",
                                          write_cycle[w], start - 1 - write_window[w]));
          else
            $display("note  write aimed at window cycle %0d detected there", write_cycle[w]);
        end
        // A write that leaves every output as it was, such as one of the code
        // already held while SAMPLE is low, has no visible start to time.
        if (start >= 0 && event_misfit[e] == 0 && !event_tied[e] &&
            event_low[e] == write_rise[w] + 2.0 * CLOCK_NS) begin
          latency = (edge_time(start) - write_rise[w]) / CLOCK_NS;
          if (latency < shortest)
            shortest = latency;
          if (latency > longest)
            longest = latency;
        end
      end else if (event_edge[e] >= 0 && event_misfit[e] > 0) begin
        fail(reset_case[w], $sformatf("reset released at %0.3f us: no window start 2 to 4 cycles later fits the outputs, the best fit differs in %0d cycles",
                                      reset_rise[w] / 1000.0, event_misfit[e]));
      end
    end
    if (longest > 0.0)
      $display("note  windows start %0.3f to %0.3f cycles after the rise of code_we, outside reset", shortest, longest);
    for (int k = 0; k < writes; k++)
      if (write_ignored[k])
        $display("note  write of code %0d at %0.3f us ended during reset and is expected to be ignored",
                 write_value[k], write_rise[k] / 1000.0);
  endfunction

  // Every cycle against the expected window, one failure a signal a window
  function automatic void check_cycles();
    int  window;
    bit  en_bad, sample_bad, sel_bad;
    window     = -2;
    en_bad     = 1'b0;
    sample_bad = 1'b0;
    sel_bad    = 1'b0;
    for (int n = 0; n < logged; n++) begin
      if (!expect_known[n])
        continue;
      if (expect_start[n] != window) begin
        window     = expect_start[n];
        en_bad     = 1'b0;
        sample_bad = 1'b0;
        sel_bad    = 1'b0;
      end
      if (!en_bad && en_log[n] != expect_en[n]) begin
        en_bad = 1'b1;
        fail(case_log[n], describe(n, "EN", level(en_log[n]), level(expect_en[n])));
      end
      if (!sample_bad && sample_log[n] != expect_sample[n]) begin
        sample_bad = 1'b1;
        fail(case_log[n], describe(n, "SAMPLE", level(sample_log[n]), level(expect_sample[n])));
      end
      if (!sel_bad && sel_log[n] != expect_sel[n]) begin
        sel_bad = 1'b1;
        fail(case_log[n], describe(n, "SEL", $sformatf("%0d", sel_log[n]), $sformatf("%0d", expect_sel[n])));
      end
    end
  endfunction

  function automatic string describe(input int n, input string name, input string got, input string wanted);
    if (expect_start[n] < 0)
      return $sformatf("%s %s at %0.3f us in reset or before the first window, expected %s",
                       name, got, edge_time(n) / 1000.0, wanted);
    return $sformatf("%s %s at cycle %0d of the window from %0.3f us, expected %s",
                     name, got, n - expect_start[n], edge_time(expect_start[n]) / 1000.0, wanted);
  endfunction

  // SEL never moves while SAMPLE is high, nor on the edge where SAMPLE falls
  function automatic void check_sel_under_sample();
    for (int n = 1; n < logged; n++)
      if (!reset_log[n] && sel_log[n] != sel_log[n - 1] && (sample_log[n - 1] || sample_log[n]))
        fail(case_log[n], $sformatf("SEL moved from %0d to %0d at %0.3f us, with SAMPLE high before or after that edge",
                                    sel_log[n - 1], sel_log[n], edge_time(n) / 1000.0));
  endfunction

  // No reset, window start or strobe between two edges. A write that rose
  // before from and started the window there does not count.
  function automatic bit quiet(input int from, input int to);
    for (int n = from; n <= to && n < logged; n++)
      if (reset_log[n] || (start_code[n] >= 0 && n > from))
        return 1'b0;
    for (int w = 0; w < writes; w++)
      if (write_rise[w] > edge_time(from) && write_rise[w] < edge_time(to))
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic int period_index(input int period_cycles);
    for (int p = 0; p < 4; p++)
      if (period_cycles == PERIOD << p)
        return p;
    return 0;
  endfunction

  // Period between EN rises with no write or reset between them, counted
  // from a window's start to the next, in the mode of the first
  int periods_checked = 0;
  int periods_by_mode [4][2];

  function automatic void check_period();
    int previous;
    int wanted;
    previous = -1;
    for (int p = 0; p < 4; p++)
      for (int k = 0; k < 2; k++)
        periods_by_mode[p][k] = 0;
    for (int n = 1; n < logged; n++) begin
      if (reset_log[n]) begin
        previous = -1;
        continue;
      end
      if (en_log[n] && !en_log[n - 1]) begin
        if (previous >= 0 && quiet(previous, n)) begin
          wanted = expect_period[previous];
          periods_checked++;
          periods_by_mode[period_index(wanted)][expect_short[n]]++;
          if (n - previous != wanted)
            fail(case_log[n], $sformatf("EN rose %0d cycles after the previous rise at %0.3f us, expected %0d",
                                        n - previous, edge_time(previous) / 1000.0, wanted));
        end
        previous = n;
      end
    end
  endfunction

  // Shape of every window that runs to its end, and the held value after it
  int windows_checked = 0;
  int short_windows   = 0;
  int holds_checked   = 0;

  function automatic void check_windows();
    int  start, next, en_fall, sample_rise, sample_fall;
    int  sample_on, sample_off, en_off;
    real target, error;
    for (int n = 0; n < logged; n++) begin
      if (!expect_known[n] || expect_start[n] != n)
        continue;
      start      = n;
      sample_on  = sample_on_of(expect_short[start]);
      sample_off = sample_off_of(expect_short[start]);
      en_off     = en_off_of(expect_short[start]);
      next       = start + 1;
      while (next < logged && expect_start[next] == start && !reset_log[next])
        next++;
      if (next <= start + en_off)
        continue;

      en_fall     = -1;
      sample_rise = -1;
      sample_fall = -1;
      for (int k = start + 1; k < next; k++) begin
        if (en_fall < 0 && en_log[k - 1] && !en_log[k])
          en_fall = k - start;
        if (sample_rise < 0 && !sample_log[k - 1] && sample_log[k])
          sample_rise = k - start;
        if (sample_fall < 0 && sample_log[k - 1] && !sample_log[k])
          sample_fall = k - start;
      end
      windows_checked++;
      if (expect_short[start])
        short_windows++;
      if (!en_log[start])
        fail(case_log[start], $sformatf("EN low at the start of the window at %0.3f us", edge_time(start) / 1000.0));
      if (en_fall != en_off || sample_rise != sample_on || sample_fall != sample_off)
        fail(case_log[start], $sformatf("%s window at %0.3f us: SAMPLE rose at cycle %0d and fell at %0d, EN fell at %0d, expected %0d, %0d and %0d",
                                        kind_of(expect_short[start]), edge_time(start) / 1000.0,
                                        sample_rise, sample_fall, en_fall, sample_on, sample_off, en_off));
      if (en_fall - sample_fall < 4)
        fail(case_log[start], $sformatf("window at %0.3f us: SAMPLE fell %0d cycles before EN, expected at least 4",
                                        edge_time(start) / 1000.0, en_fall - sample_fall));

      // Held value after the window and at the end of the hold
      target = expect_sel[start + sample_on] * LSB_V;
      for (int k = 0; k < 2; k++) begin
        int at;
        at = (k == 0) ? start + en_off : next - 1;
        if (k == 1 && (next >= logged || at <= start + en_off))
          continue;
        error = hold_log[at] - target;
        holds_checked++;
        if (error > HOLD_TOLERANCE_V || error < -HOLD_TOLERANCE_V)
          fail(case_log[start], $sformatf("model holds %0.2f mV at %0.3f us after the window of code %0d, target %0.2f mV, tolerance %0.2f mV",
                                          hold_log[at] * 1e3, edge_time(at) / 1000.0,
                                          expect_sel[start + sample_on], target * 1e3,
                                          HOLD_TOLERANCE_V * 1e3));
      end
    end
  endfunction

  // Code and mode at every SAMPLE rise of the host-clock case: those of the
  // last write that rose at least 3 cycles earlier, because a later one
  // cannot have been detected yet and one detected earlier would have forced
  // SAMPLE low. Each write is also counted as sampled, or as replaced by the
  // next one before its window sampled.
  int host_case      = -1;
  int host_sampled   = 0;
  int host_replaced  = 0;

  function automatic void check_host_writes();
    int  last, n, first_write, last_write;
    bit  seen [MAX_WRITES];
    first_write = -1;
    last_write  = -1;
    for (int w = 0; w < writes; w++)
      if (write_case[w] == host_case) begin
        if (first_write < 0)
          first_write = w;
        last_write = w;
        seen[w] = 1'b0;
      end
    if (first_write < 0)
      return;
    for (n = 1; n < logged; n++) begin
      if (case_log[n] != host_case || !sample_log[n] || sample_log[n - 1])
        continue;
      last = -1;
      for (int w = first_write; w <= last_write; w++)
        if (write_rise[w] <= edge_time(n) - 3.0 * CLOCK_NS)
          last = w;
      if (last < 0)
        continue;
      seen[last] = 1'b1;
      if (sel_log[n] != write_value[last] || mode_log[n] != {write_period[last], write_short[last]})
        fail(host_case, $sformatf("SAMPLE rose at %0.3f us with code %0d and mode %0d/%0d, expected code %0d and mode %0d/%0d of the write at %0.3f us",
                                  edge_time(n) / 1000.0, sel_log[n], mode_log[n][2:1], mode_log[n][0],
                                  write_value[last], write_period[last], write_short[last],
                                  write_rise[last] / 1000.0));
    end
    for (int w = first_write; w <= last_write; w++) begin
      if (seen[w])
        host_sampled++;
      else if (w < last_write && write_rise[w + 1] - write_rise[w] < 8.0 * CLOCK_NS)
        host_replaced++;
      else
        fail(host_case, $sformatf("write of code %0d at %0.3f us was never sampled, although the next write came %0.3f us later",
                                  write_value[w], write_rise[w] / 1000.0,
                                  w < last_write ? (write_rise[w + 1] - write_rise[w]) / 1000.0 : 0.0));
    end
  endfunction

  // ------------------------------------------------------------------------------
  // Reset in a running window
  // ------------------------------------------------------------------------------
  // EN and SAMPLE must fall, and SEL take RESET_CODE, at the instant rst_n falls.
  task automatic reset_now_and_check(input bit expect_window);
    bit was_en, was_sample;
    real when;
    was_en     = en;
    was_sample = sample;
    assert_reset();
    when = $realtime;
    #0.001;
    if (expect_window && !(was_en && was_sample))
      fail(case_index, $sformatf("EN %s and SAMPLE %s just before reset, expected both high",
                                 level(was_en), level(was_sample)));
    if (en || sample || sel != RESET_CODE)
      fail(case_index, $sformatf("1 ps after rst_n fell: EN %s, SAMPLE %s, SEL %0d, expected low, low, %0d",
                                 level(en), level(sample), sel, RESET_CODE));
    if (expect_window && (en_change_ns != when || sample_change_ns != when))
      fail(case_index, $sformatf("EN moved at %0.3f us and SAMPLE at %0.3f us, not both at rst_n's fall at %0.3f us",
                                 en_change_ns / 1000.0, sample_change_ns / 1000.0, when / 1000.0));
  endtask

  // ------------------------------------------------------------------------------
  // Synchroniser at rest
  // ------------------------------------------------------------------------------
  int sync_edges = 0;

  always @(posedge dut.sync_clk) sync_edges++;

  task automatic check_at_rest(input string when);
    if (dut.caught || dut.clear_request || dut.clear_hold || dut.write_sync != 2'b00 ||
        dut.write_last || dut.sync_enable)
      fail(case_index, $sformatf("%s: catcher %b, clear %b%b, stages %b, previous %b, gate enable %b, expected all 0",
                                 when, dut.caught, dut.clear_request, dut.clear_hold, dut.write_sync,
                                 dut.write_last, dut.sync_enable));
  endtask

  // Glitch shorter than a cycle, between two edges, that must open the
  // synchroniser's gate for three edges and then leave it at rest
  task automatic glitch_and_check(input real fraction, input real high_ns);
    int edges_before;
    wait_phase(fraction);
    check_at_rest("before the glitch");
    edges_before = sync_edges;
    glitch(high_ns);
    wait_edges(6);
    if (sync_edges - edges_before != 3)
      fail(case_index, $sformatf("a glitch of %0.0f ns clocked the synchroniser %0d times, expected 3",
                                 high_ns, sync_edges - edges_before));
    check_at_rest("6 edges after the glitch");
  endtask

  // ------------------------------------------------------------------------------
  // Host clock
  // ------------------------------------------------------------------------------
  int unsigned random_state = HOST_SEED;

  function automatic int unsigned next_random(input int unsigned limit);
    random_state = random_state * 32'd1664525 + 32'd1013904223;
    return (random_state >> 8) % limit;
  endfunction

  // ------------------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------------------
  initial begin
    int window;
    int first;
    int release_edge;
    int host_edge;
    real host_start;

    case_name[0] = "start";

    // Power-on reset with the clock running
    begin_case("power-on reset, two periods");
    #100;
    assert_reset();
    watching = 1'b1;
    wait_edges(5);
    wait_phase(0.25);
    release_reset();
    wait_edges(2 * PERIOD + 40);

    // Single write into an idle period, whose latency aims the later cases
    begin_case("write");
    wait_phase(0.25);
    first = last_edge() + 1;
    strobe(6'd40, 6.0 * CLOCK_NS, 1'b0);
    wait_edges(10);
    for (int n = first; n < logged && n <= first + 6; n++)
      if (n > 0 && en_log[n] && !en_log[n - 1]) begin
        start_latency = n - first;
        break;
      end
    $display("note  window start %0d edges after the first edge that sees code_we", start_latency);
    wait_edges(60);

    begin_case("write of the code already held");
    wait_phase(0.6);
    strobe(6'd40, 5.0 * CLOCK_NS, 1'b0);
    wait_edges(PERIOD + 40);

    // A strobe held over two periods is one write
    begin_case("strobe held high");
    wait_phase(0.25);
    strobe(6'd17, 2600.0 * CLOCK_NS, 1'b0);
    wait_edges(40);

    // Minimum widths, at three phases
    begin_case("minimum strobe widths, quarter cycle");
    wait_phase(0.25);
    strobe(6'd63, 4.0 * CLOCK_NS, 1'b1);
    #(2.0 * CLOCK_NS);
    strobe(6'd4, 4.0 * CLOCK_NS, 1'b1);
    #(2.0 * CLOCK_NS);
    strobe(6'd52, 4.0 * CLOCK_NS, 1'b1);
    wait_edges(40);

    begin_case("minimum strobe widths, 1 ns after the edge");
    wait_phase(0.001);
    strobe(6'd5, 4.0 * CLOCK_NS, 1'b1);
    #(2.0 * CLOCK_NS);
    strobe(6'd60, 4.0 * CLOCK_NS, 1'b1);
    #(2.0 * CLOCK_NS);
    strobe(6'd23, 4.0 * CLOCK_NS, 1'b1);
    wait_edges(40);

    begin_case("minimum strobe widths, 1 ns before the edge");
    wait_phase(0.999);
    strobe(6'd62, 4.0 * CLOCK_NS, 1'b1);
    #(2.0 * CLOCK_NS);
    strobe(6'd8, 4.0 * CLOCK_NS, 1'b1);
    #(2.0 * CLOCK_NS);
    strobe(6'd36, 4.0 * CLOCK_NS, 1'b1);
    wait_edges(40);

    // Code moves at the instant code_we falls
    begin_case("code changed as code_we falls");
    wait_phase(0.001);
    strobe(6'd21, 4.0 * CLOCK_NS, 1'b1);
    wait_edges(40);
    wait_phase(0.999);
    strobe(6'd50, 4.0 * CLOCK_NS, 1'b1);
    wait_edges(40);
    wait_phase(0.5);
    strobe(6'd0, 4.0 * CLOCK_NS, 1'b1);
    wait_edges(40);

    // Writes aimed at chosen cycles of a periodic window
    begin_case("write detected at window cycle 5");
    next_en_rise(window);
    write_at_cycle(window, 5, 0.25, 6'd63);
    wait_edges(40);

    begin_case("write detected at window cycle 6");
    next_en_rise(window);
    write_at_cycle(window, 6, 0.75, 6'd4);
    wait_edges(40);

    begin_case("write detected at window cycle 18");
    next_en_rise(window);
    write_at_cycle(window, 18, 0.25, 6'd63);
    wait_edges(40);

    begin_case("write detected at window cycle 19");
    next_en_rise(window);
    write_at_cycle(window, 19, 0.75, 6'd4);
    wait_edges(40);

    begin_case("write detected at window cycle 23");
    next_en_rise(window);
    write_at_cycle(window, 23, 0.25, 6'd63);
    wait_edges(40);

    begin_case("write detected at window cycle 24");
    next_en_rise(window);
    write_at_cycle(window, 24, 0.75, 6'd4);
    wait_edges(40);

    begin_case("write detected at window cycle 1023");
    next_en_rise(window);
    write_at_cycle(window, PERIOD - 1, 0.5, 6'd63);
    wait_edges(PERIOD + 40);

    // Writes closer together than a window
    begin_case("writes closer than a window");
    wait_phase(0.25);
    strobe(6'd9, 5.0 * CLOCK_NS, 1'b0);
    #(7.0 * CLOCK_NS);
    strobe(6'd30, 5.0 * CLOCK_NS, 1'b0);
    #(15.0 * CLOCK_NS);
    strobe(6'd58, 5.0 * CLOCK_NS, 1'b0);
    wait_edges(PERIOD + 40);

    // Strobe in the third cycle after the release of rst_n
    begin_case("strobe right after reset release");
    wait_phase(0.25);
    assert_reset();
    wait_edges(6);
    wait_phase(0.25);
    release_reset();
    release_edge = last_edge();
    strobe_after(release_edge + 2, 0.25, 6'd33, 5.0 * CLOCK_NS, 1'b0);
    wait_edges(60);

    // Strobes during reset: one over before the release, one still high after it
    begin_case("strobe ending during reset");
    wait_phase(0.25);
    assert_reset();
    wait_edges(2);
    wait_phase(0.5);
    strobe(6'd27, 4.0 * CLOCK_NS, 1'b0);
    wait_edges(3);
    wait_phase(0.25);
    release_reset();
    wait_edges(60);

    begin_case("strobe held across reset release");
    wait_phase(0.25);
    assert_reset();
    wait_edges(2);
    fork
      begin
        wait_phase(0.5);
        strobe(6'd45, 10.0 * CLOCK_NS, 1'b0);
      end
      begin
        wait_edges(4);
        wait_phase(0.25);
        release_reset();
      end
    join
    wait_edges(PERIOD + 40);

    // Reset with EN and SAMPLE high
    begin_case("reset in the middle of a window");
    next_en_rise(window);
    wait_until(edge_time(window + 10) + 0.25 * CLOCK_NS);
    reset_now_and_check(1'b1);
    wait_edges(3);
    wait_phase(0.25);
    release_reset();
    wait_edges(2 * PERIOD + 40);

    // Strobes on a 7.3 MHz host clock, each at the minimum width (30 host
    // cycles, 4.11 us) and changing code and mode as code_we falls. Every
    // second strobe follows the one before after the minimum gap (15 host
    // cycles, 2.05 us), so the one before is replaced before its window
    // samples. The others wait 90 to 149 host cycles.
    begin_case("writes from a 7.3 MHz host clock at 50 phases");
    host_case  = case_index;
    host_start = $realtime + HOST_CLOCK_NS * real'(next_random(1000)) / 1000.0;
    host_edge  = 0;
    for (int w = 0; w < 50; w++) begin
      host_edge += (w % 2 == 1) ? 15 : 90 + int'(next_random(60));
      wait_until(host_start + HOST_CLOCK_NS * host_edge);
      strobe_mode(6'(next_random(64)), 2'(next_random(4)), 1'(next_random(2)), 30.0 * HOST_CLOCK_NS, 1'b1);
      host_edge += 30;
    end
    wait_edges(60);

    // Two periodic windows in each mode
    for (int mode = 0; mode < 8; mode++) begin
      begin_case($sformatf("period %0d, %s windows", PERIOD << (mode / 2), kind_of(mode % 2 != 0)));
      wait_phase(0.25);
      strobe_mode(6'(17 + 5 * mode), 2'(mode / 2), 1'(mode % 2), 5.0 * CLOCK_NS, 1'b0);
      wait_edges(2 * (PERIOD << (mode / 2)) + 40);
    end

    // A short periodic window is cut by a write of a full 2048-cycle mode
    // while SAMPLE is high, and a full window of that mode by a write of short
    // 1024-cycle windows
    begin_case("mode change by a write inside a running window");
    wait_phase(0.25);
    strobe_mode(6'd50, 2'd0, 1'b1, 5.0 * CLOCK_NS, 1'b0);
    wait_edges(40);
    next_en_rise(window);
    write_mode_at_cycle(window, 5, 0.25, 6'd7, 2'd1, 1'b0);
    next_en_rise(window);
    write_mode_at_cycle(window, 10, 0.75, 6'd33, 2'd0, 1'b1);
    wait_edges(2 * PERIOD + 40);

    // Reset with EN and SAMPLE high in a short window, which returns the mode
    // to 1024 cycles and full windows
    begin_case("reset during a short window");
    next_en_rise(window);
    wait_until(edge_time(window + SHORT_SAMPLE_ON + 1) + 0.25 * CLOCK_NS);
    if (!dut.short_window)
      fail(case_index, "the window before the reset is not short");
    reset_now_and_check(1'b1);
    if (dut.period_mode != 2'd0 || dut.short_mode || dut.short_window)
      fail(case_index, $sformatf("1 ps after rst_n fell: period mode %0d, short mode %b, short window %b, expected 0, 0, 0",
                                 dut.period_mode, dut.short_mode, dut.short_window));
    wait_edges(3);
    wait_phase(0.25);
    release_reset();
    wait_edges(2 * PERIOD + 40);

    // Writes detected at window cycles 25 to 56, so that the restart clears
    // the counter from every state of its five lowest stages, and from states
    // that end long carries
    begin_case("restarts at every state of the low counter stages");
    next_en_rise(window);
    for (int cycle = 25; cycle <= 56; cycle++) begin
      write_at_cycle(window, cycle, 0.5, 6'(cycle));
      window = last_en_rise();
    end
    foreach (carry_cycles[k]) begin
      write_at_cycle(window, carry_cycles[k], 0.5, 6'(carry_cycles[k]));
      window = last_en_rise();
    end
    wait_edges(PERIOD + 40);

    // Glitches on code_we between two edges, idle and inside a window, then
    // a write at the minimum width that must still be taken
    begin_case("glitch on code_we shorter than a cycle");
    wait_edges(40);
    glitch_and_check(0.2, 300.0);
    next_en_rise(window);
    wait_until(edge_time(window + 8));
    glitch_and_check(0.4, 100.0);
    wait_edges(20);
    glitch_and_check(0.6, 1.0);
    wait_phase(0.3);
    strobe(6'd44, 4.0 * CLOCK_NS, 1'b1);
    wait_edges(PERIOD + 40);

    // ------------------------------------------------------------------------------
    // Analysis
    // ------------------------------------------------------------------------------
    watching = 1'b0;
    begin_case("log");
    collect_events();
    place_windows();
    check_writes();
    check_cycles();
    check_sel_under_sample();
    check_period();
    check_windows();
    check_host_writes();

    $display("note  %0d edges, %0d writes, %0d resets, %0d periods, %0d windows (%0d short), %0d held values and %0d output moves checked",
             logged, writes, resets, periods_checked, windows_checked, short_windows, holds_checked, output_moves);
    $display("note  host clock: %0d writes sampled with their code and mode, %0d replaced by the next write before sampling",
             host_sampled, host_replaced);
    for (int p = 0; p < 4; p++)
      for (int k = 0; k < 2; k++) begin
        $display("note  period %0d, %s windows: %0d spacings counted", PERIOD << p, kind_of(k != 0),
                 periods_by_mode[p][k]);
        if (periods_by_mode[p][k] == 0)
          fail(case_index, $sformatf("no spacing of period %0d with %s windows was counted", PERIOD << p,
                                     kind_of(k != 0)));
      end
    if (host_sampled < 20)
      fail(case_index, $sformatf("only %0d host-clock writes were sampled", host_sampled));
    if (logged >= MAX_EDGES || writes >= MAX_WRITES || resets >= MAX_RESETS)
      fail(case_index, "the run outgrew the bench's logs");
    if (periods_checked == 0 || windows_checked == 0 || holds_checked == 0)
      fail(case_index, "no period, window or held value was checked");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
