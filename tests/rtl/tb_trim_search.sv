`timescale 1ns/1ps

// Self-checking testbench of trim_search against a behavioural delay line
module tb_trim_search;

  logic        clk_search = 1'b0;
  logic        rst_n = 1'b0;
  logic        start_trim = 1'b0;
  logic [4:0]  fuse = 5'b10110;
  logic [39:0] ts = '0;
  logic        tw = 1'b0;
  logic [4:0]  code;
  logic        busy, launch, witness, done, error, saturated;

  trim_search dut (.*);

  bench_checks tally ();

  // Search clock
  bit clock_running = 1'b1;

  always #4 if (clock_running) clk_search = ~clk_search;

  // Behavioural line
  // Positions are in sixteenths of a tap. The period in taps grows with code, as the LSB falls with code. The first
  // rising transition sits first_16 / 16 taps down the line.
  int first_16 = 56;
  int period0_16 = 448;
  int slope_16 = 5;
  int launches_served = 1000;
  int launches_seen = 0;
  int bubble_from[$];

  function automatic int period_16(input logic [4:0] c);
    return period0_16 + slope_16 * int'(c);
  endfunction

  function automatic logic [39:0] snapshot(input int x0_16, input int p_16);
    logic [39:0] w;
    for (int i = 0; i < 40; i++) begin
      int u;
      u = (x0_16 - 16 * i) % p_16;
      if (u < 0) u += p_16;
      w[i] = (2 * u < p_16);
    end
    return w;
  endfunction

  // A bubble goes on the first tap at or after each start whose two neighbours on each side agree with it, so the
  // filter can restore it.
  function automatic logic [39:0] add_bubbles(input logic [39:0] w);
    logic [39:0] out;
    out = w;
    foreach (bubble_from[k])
      for (int b = (bubble_from[k] < 2 ? 2 : bubble_from[k]); b <= 37; b++)
        if (w[b-2] == w[b] && w[b-1] == w[b] && w[b+1] == w[b] && w[b+2] == w[b]) begin
          out[b] = ~w[b];
          break;
        end
    return out;
  endfunction

  always @(posedge launch) begin
    logic [4:0] applied;
    logic       witness_now;
    applied = code;
    witness_now = witness;
    launches_seen++;
    if (launches_seen <= launches_served) begin
      #1.5;
      ts = add_bubbles(snapshot(first_16, period_16(applied)));
      tw = witness_now;
    end
  end

  // Reference search
  function automatic int taps_counted(input logic [4:0] c);
    int first_tap, second_tap;
    first_tap = first_16 / 16;
    second_tap = (first_16 + period_16(c)) / 16;
    if (first_tap > 7) return -1;
    if (second_tap > 38) return 99;
    return second_tap - first_tap;
  endfunction

  function automatic logic [4:0] reference_code();
    logic [4:0] kept, trial;
    kept = '0;
    for (int b = 4; b >= 0; b--) begin
      trial = kept | (5'b1 << b);
      if (taps_counted(trial) <= 32) kept = trial;
    end
    return kept;
  endfunction

  // Edge numbering
  // Edge 0 is the rising edge of clk_search that first samples start_trim high. Outputs are recorded at the following
  // falling edge, so entry n holds the state after edge n.
  int edge_number = -100;
  int done_edge = -1;

  always @(posedge clk_search) edge_number++;

  always @(posedge done) done_edge = edge_number;

  logic [4:0] code_trace[-1:45];
  logic       busy_trace[-1:45], launch_trace[-1:45], witness_trace[-1:45], tw_trace[-1:45];
  logic       done_trace[-1:45], error_trace[-1:45], saturated_trace[-1:45];

  task automatic record(input int n);
    code_trace[n] = code;
    busy_trace[n] = busy;
    launch_trace[n] = launch;
    witness_trace[n] = witness;
    tw_trace[n] = tw;
    done_trace[n] = done;
    error_trace[n] = error;
    saturated_trace[n] = saturated;
  endtask

  task automatic record_search(input int last_edge);
    @(negedge clk_search);
    edge_number = -1;
    done_edge = -1;
    start_trim = 1'b1;
    record(-1);
    for (int n = 0; n <= last_edge; n++) begin
      @(negedge clk_search);
      tally.check($sformatf("edge count %0d, expected %0d", edge_number, n), edge_number == n);
      record(n);
    end
  endtask

  // Schedule check
  // A clean search sets witness at edges 0, 4, ... 16 to the inverse of the tw seen at that edge, holds launch high
  // after edges 3, 7, ... 19 only, moves code only at edges 0, 4, ... 20 and ends with done at edge 23. A search that
  // fails on bit k ends at edge 4k + 4.
  task automatic check_schedule(input int end_edge, input bit clean, input string name);
    for (int n = 0; n <= 40; n++) begin
      bit launch_expected, busy_expected, witness_set, code_moves;
      launch_expected = (n % 4 == 3) && (n < 20) && (n < end_edge);
      busy_expected = (n < end_edge);
      witness_set = (n % 4 == 0) && (n < 20) && (n < end_edge);
      code_moves = (n % 4 == 0) && (n <= 20) && (n < end_edge) || (!clean && n == end_edge);
      tally.check($sformatf("%s: launch %b after edge %0d", name, launch_trace[n], n),
                  launch_trace[n] === launch_expected);
      tally.check($sformatf("%s: busy %b after edge %0d", name, busy_trace[n], n), busy_trace[n] === busy_expected);
      if (witness_set)
        tally.check($sformatf("%s: witness %b after edge %0d, tw %b", name, witness_trace[n], n, tw_trace[n-1]),
                    witness_trace[n] === ~tw_trace[n-1]);
      else
        tally.check($sformatf("%s: witness moved to %b after edge %0d", name, witness_trace[n], n),
                    witness_trace[n] === witness_trace[n-1]);
      if (!code_moves)
        tally.check($sformatf("%s: code moved after edge %0d", name, n), code_trace[n] === code_trace[n-1]);
      tally.check($sformatf("%s: done %b after edge %0d", name, done_trace[n], n),
                  done_trace[n] === (clean && n >= end_edge));
      tally.check($sformatf("%s: error %b after edge %0d", name, error_trace[n], n),
                  error_trace[n] === (!clean && n >= end_edge));
      if (!clean && n >= end_edge)
        tally.check($sformatf("%s: code %0d after error, fuse %0d", name, code_trace[n], fuse), code_trace[n] === fuse);
    end
    tally.check($sformatf("%s: busy or launch before the start", name), !busy_trace[-1] && !launch_trace[-1]);
  endtask

  task automatic finish_search();
    @(negedge clk_search) start_trim = 1'b0;
    repeat (2) @(negedge clk_search);
  endtask

  task automatic check_clean(input logic [4:0] expected, input string name);
    check_schedule(23, 1'b1, name);
    tally.check($sformatf("%s: code %0d, expected %0d", name, code_trace[23], expected), code_trace[23] === expected);
    tally.check($sformatf("%s: saturated %b with code %0d", name, saturated_trace[23], expected),
                saturated_trace[23] === (expected == 0 || expected == 31));
    tally.check($sformatf("%s: done rose at edge %0d", name, done_edge), done_edge == 23);
    tally.check($sformatf("%s: %0d launches", name, launches_seen), launches_seen == 5);
  endtask

  task automatic clean_search(input logic [4:0] expected, input string name);
    launches_seen = 0;
    record_search(40);
    check_clean(expected, name);
    finish_search();
  endtask

  task automatic failing_search(input int end_edge, input string name);
    launches_seen = 0;
    record_search(40);
    check_schedule(end_edge, 1'b0, name);
    finish_search();
  endtask

  // Search clock stopped for a while after a given edge, low or high. Every output must hold while it stands, and the
  // search must end as usual once it runs again.
  task automatic stopped_clock_search(input int stop_after, input bit stop_high, input logic [4:0] expected,
                                      input string name);
    launches_seen = 0;
    fork
      record_search(40);
      begin
        logic [10:0] held;
        int          edges_held;
        wait (edge_number == stop_after);
        if (stop_high) #1;
        else @(negedge clk_search) #1;
        clock_running = 1'b0;
        held = {code, busy, launch, witness, done, error, saturated};
        edges_held = edge_number;
        tally.check($sformatf("%s: clock stopped at %b", name, clk_search), clk_search === stop_high);
        repeat (30) begin
          #10;
          tally.check($sformatf("%s: outputs moved while the clock stood", name),
                      {code, busy, launch, witness, done, error, saturated} === held);
        end
        tally.check($sformatf("%s: edges counted while the clock stood", name), edge_number == edges_held);
        tally.check($sformatf("%s: busy, done, error while the clock stood", name), busy && !done && !error);
        clock_running = 1'b1;
      end
    join
    check_clean(expected, name);
    finish_search();
  endtask

  task automatic reset_pulse();
    @(negedge clk_search) rst_n = 1'b0;
    #3;
    rst_n = 1'b1;
    repeat (2) @(negedge clk_search);
  endtask

  initial begin
    // Reset
    #13 rst_n = 1'b1;
    repeat (2) @(negedge clk_search);
    tally.check("outputs after reset", code == fuse && !busy && !launch && !done && !error && !saturated);
    fuse = 5'b01001;
    #1 tally.check("code follows fuse after reset", code == 5'b01001);
    fuse = 5'b10110;

    // Known answer
    // Period 28 + 5/16 * code taps, first transition at 3.5 taps: code 14 spans 32 taps, code 15 spans 33
    first_16 = 56; period0_16 = 448; slope_16 = 5;
    tally.check("reference search gives 14", reference_code() == 14);
    clean_search(5'd14, "known answer");

    // Search time, counted in search cycles from edge 0, which is cycle 1
    $display("done_cycle = %0d", done_edge + 1);
    tally.check($sformatf("done at cycle %0d, expected 24", done_edge + 1), done_edge + 1 == 24);

    // Code held after start_trim drops
    repeat (10) @(negedge clk_search);
    tally.check("code held after done", code == 5'd14 && done && !busy && !error);
    fuse = 5'b00011;
    #1 tally.check("trimmed code ignores fuse", code == 5'd14);
    fuse = 5'b10110;

    // Reset returns code to fuse
    reset_pulse();
    tally.check("code on fuse after reset", code == fuse && !done && !busy && !error);

    // Sweep of line speeds
    for (int p = 22 * 16; p <= 35 * 16; p += 11) begin
      logic [4:0] expected;
      period0_16 = p;
      slope_16 = 6;
      first_16 = 16 * (p % 8) + 8;
      expected = reference_code();
      clean_search(expected, $sformatf("sweep period %0d/16 first %0d/16", p, first_16));
    end

    // Bubbles
    first_16 = 56; period0_16 = 448; slope_16 = 5;
    bubble_from = '{10};
    clean_search(5'd14, "bubble from tap 10");
    bubble_from = '{2};
    clean_search(5'd14, "bubble from tap 2");
    bubble_from = '{20};
    clean_search(5'd14, "bubble from tap 20");
    bubble_from = '{30};
    clean_search(5'd14, "bubble from tap 30");
    bubble_from = '{8, 24};
    clean_search(5'd14, "two bubbles");
    bubble_from = '{};

    // Saturation at 0, no second transition at any code
    period0_16 = 36 * 16; slope_16 = 4;
    clean_search(5'd0, "saturation at 0");
    tally.check("saturated held at 0", saturated);

    // Saturation at 31
    period0_16 = 20 * 16; slope_16 = 4;
    clean_search(5'd31, "saturation at 31");

    // Clock stopped during the third bit
    period0_16 = 448; slope_16 = 5;
    launches_served = 2;
    failing_search(12, "stale word");
    launches_served = 1000;

    // No first transition in taps 0 to 7
    first_16 = 8 * 16 + 8;
    failing_search(4, "no first transition");
    first_16 = 56;

    // A later search clears the error
    clean_search(5'd14, "search after error");

    // tw held at its power-up value through the first launch, while ts still holds a valid word of the last search
    for (int level = 0; level <= 1; level++) begin
      reset_pulse();
      tw = 1'(level);
      launches_served = 0;
      failing_search(4, $sformatf("tw held at %0d from power-up", level));
      tally.check($sformatf("tw held at %0d: error and fuse after the search", level), error && code == fuse);
      launches_served = 1000;
    end
    clean_search(5'd14, "search after a missing first sample");

    // Search clock stopping during a bit: low while the bias settles, high while launch waits for its read
    stopped_clock_search(5, 1'b0, 5'd14, "clock stopped low after edge 5");
    stopped_clock_search(7, 1'b1, 5'd14, "clock stopped high after edge 7");
    stopped_clock_search(21, 1'b0, 5'd14, "clock stopped low after edge 21");

    // Unknown search clock
    launches_seen = 0;
    @(negedge clk_search);
    start_trim = 1'b1;
    repeat (6) @(negedge clk_search);
    tally.check("busy before the unknown clock", busy);
    clock_running = 1'b0;
    #2 clk_search = 1'bx;
    #2 clk_search = 1'b0;
    clock_running = 1'b1;
    #1 tally.check("error on unknown clock", error && !busy && !launch && !done && code == fuse);
    repeat (40) @(negedge clk_search);
    tally.check("search stays stopped after unknown clock", error && !busy && !done && code == fuse);
    start_trim = 1'b0;
    reset_pulse();
    tally.check("reset clears the clock error", !error && code == fuse);
    clean_search(5'd14, "search after clock error");

    tally.report();
    $finish;
  end

  initial begin
    #200000;
    tally.time_out();
  end

endmodule
