`timescale 1ps/1fs

// Self-checking bench of trim_search around the real-number model of the macro
module logic_bench;
  import achtic_words::*;

  localparam real HALF_PERIOD = 1000.0;
  localparam real PERIOD = 2.0 * HALF_PERIOD;
  localparam real PIN_HIGH = 1000.0;
  localparam int  SEARCH_LIMIT = 40;
  localparam int  SEARCH_WAIT = 60;
  localparam logic [4:0] FUSE = 5'b01010;

  // Clocks
  logic clk_ref, clk_search;
  bit   ref_running = 1'b1;

  search_clocks #(.HALF_PERIOD(HALF_PERIOD)) clocks (.running(ref_running), .clk_ref, .clk_search);

  // Trim logic and model
  logic        rst_n, start_trim, start, stop;
  logic [4:0]  fuse, code;
  logic [39:0] ts, tp;
  logic        tw, busy, launch, witness, done, error, saturated;
  logic        clk_count, ev_start, ev_stop;

  trim_search search (.*);
  achtic_model model (.*);

  // Reference model for the criterion, run by the bench at every code
  logic [4:0]  reference_code;
  logic        reference_launch;
  logic [39:0] reference_ts, reference_tp;
  logic        reference_tw, reference_count, reference_ev_start, reference_ev_stop;

  achtic_model reference (
    .clk_ref, .start(1'b0), .stop(1'b0), .code(reference_code), .busy(1'b1), .launch(reference_launch),
    .witness(1'b0), .ts(reference_ts), .tp(reference_tp), .tw(reference_tw), .clk_count(reference_count),
    .ev_start(reference_ev_start), .ev_stop(reference_ev_stop)
  );

  // A second trim_search held in reset, whose count logic reads words that the bench gives it
  logic [39:0] probe_word;
  logic [4:0]  probe_code;
  logic        probe_busy, probe_launch, probe_witness, probe_done, probe_error, probe_saturated;

  trim_search probe (
    .clk_search(1'b0), .rst_n(1'b0), .start_trim(1'b0), .fuse(5'd0), .ts(probe_word), .tw(1'b0),
    .code(probe_code), .busy(probe_busy), .launch(probe_launch), .witness(probe_witness), .done(probe_done),
    .error(probe_error), .saturated(probe_saturated)
  );

  // Checks
  bench_checks tally ();

  // Coarse counter on clk_count
  int clock_count = 0;

  always @(posedge clk_count)
    if (clk_count === 1'b1) clock_count++;

  // Criterion
  // A launch word of the reference at each code, after the line has run long enough at that code.
  int counts [32];

  task automatic reference_word(input int level, output logic [39:0] word);
    reference_code = 5'(level);
    repeat (4) @(negedge clk_ref);
    reference_launch = 1'b1;
    @(posedge reference_ev_start);
    word = reference_ts;
    @(negedge clk_ref);
    reference_launch = 1'b0;
  endtask

  int first_taps [32];

  function automatic int first_rising(input logic [TAPS-1:0] word);
    logic [TAPS-2:0] edges;
    edges = rising(filter_bubbles(word));
    for (int i = 0; i < TAPS - 1; i++)
      if (edges[i] === 1'b1) return i;
    return -1;
  endfunction

  task automatic criterion(output int expected, output bit word_ok);
    logic [39:0] word;
    expected = 0;
    word_ok = 1'b1;
    for (int level = 0; level < 32; level++) begin
      reference_word(level, word);
      counts[level] = trim_count(word);
      first_taps[level] = first_rising(word);
      if (counts[level] < 0) word_ok = 1'b0;
      if (counts[level] > 0 && counts[level] <= PERIOD_TAPS) expected = level;
    end
  endtask

  // Search sequence
  // clk_search edges are numbered from the start edge (0). Bit k applies its code at edge 4k, launches at 4k + 3 and
  // decides at 4k + 4, and the final code settles for three edges, so done rises at edge 23. Each rule is counted
  // once a trim, whatever the number of edges that break it.
  localparam int DECISIONS = 5;
  localparam int DONE_EDGE = 4 * DECISIONS + 3;
  localparam int WATCH_EDGES = DONE_EDGE + 4;

  task automatic watch_sequence(input string name);
    logic [4:0] code_before;
    bit code_ok, launch_ok, done_ok, busy_ok;
    {code_ok, launch_ok, done_ok, busy_ok} = '1;
    @(posedge start_trim);
    code_before = code;
    for (int edge_number = 0; edge_number <= WATCH_EDGES; edge_number++) begin
      @(posedge clk_search);
      #1;
      if (code !== code_before && !(edge_number % 4 == 0 && edge_number <= 4 * DECISIONS) && code_ok) begin
        $display("%s: code changed at edge %0d", name, edge_number);
        code_ok = 1'b0;
      end
      if (launch !== (edge_number % 4 == 3 && edge_number < 4 * DECISIONS) && launch_ok) begin
        $display("%s: launch = %b after edge %0d", name, launch, edge_number);
        launch_ok = 1'b0;
      end
      if (done !== (edge_number >= DONE_EDGE) && done_ok) begin
        $display("%s: done = %b after edge %0d", name, done, edge_number);
        done_ok = 1'b0;
      end
      if (busy !== (edge_number < DONE_EDGE) && busy_ok) begin
        $display("%s: busy = %b after edge %0d", name, busy, edge_number);
        busy_ok = 1'b0;
      end
      code_before = code;
    end
    tally.check({name, "_sequence_code"}, code_ok);
    tally.check({name, "_sequence_launch"}, launch_ok);
    tally.check({name, "_sequence_done"}, done_ok);
    tally.check({name, "_sequence_busy"}, busy_ok);
  endtask

  // Trim
  task automatic trim(output int cycles);
    @(negedge clk_search);
    start_trim = 1'b1;
    @(posedge clk_search);
    @(negedge clk_search);
    start_trim = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && error !== 1'b1 && cycles < SEARCH_WAIT) begin
      @(posedge clk_search);
      cycles++;
      #1;
    end
  endtask

  task automatic check_trim(input string name, input int expected);
    int cycles;
    fork
      trim(cycles);
      watch_sequence(name);
    join
    $display("%s: code = %0d, criterion = %0d, cycles = %0d, error = %b, saturated = %b", name, code, expected,
             cycles, error, saturated);
    tally.check({name, "_done"}, done === 1'b1 && cycles <= SEARCH_LIMIT);
    tally.check({name, "_no_error"}, error === 1'b0);
    tally.check({name, "_saturated"}, saturated === (expected == 0 || expected == 31));
    tally.check({name, "_code"}, code === 5'(expected));
  endtask

  // Model's own LSB
  // One rising edge from tap 0 to tap 39, end point to end point.
  task automatic measure_lsb(output real lsb);
    real first_crossing;
    int  edge_number;
    @(negedge model.tap[0]);
    first_crossing = $realtime;
    edge_number = model.edge_at[0];
    do @(posedge model.tap[39]); while (model.edge_at[39] != edge_number);
    lsb = ($realtime - first_crossing) / (TAPS - 1);
  endtask

  // Conversion
  // The start word's sampling instant lands phase after a clk_count rising edge, and stop follows interval later.
  task automatic convert(input string name, input real phase, input real interval, input real lsb,
                         output logic [39:0] start_word);
    logic [39:0] stop_word;
    int  start_rising, start_falling, stop_rising, stop_falling, start_tap, stop_tap;
    real measured, error_lsb;

    @(posedge clk_count);
    fork
      begin
        #(PERIOD + phase - model.start_latest) start = 1'b1;
        #(PIN_HIGH) start = 1'b0;
      end
      begin
        #(PERIOD + phase - model.start_latest + interval) stop = 1'b1;
        #(PIN_HIGH) stop = 1'b0;
      end
      begin
        @(posedge ev_start);
        start_word = ts;
        start_rising = clock_count;
        @(negedge clk_count);
        start_falling = clock_count;
      end
      begin
        @(posedge ev_stop);
        stop_word = tp;
        stop_rising = clock_count;
        @(negedge clk_count);
        stop_falling = clock_count;
      end
    join

    start_tap = edge_position(start_word);
    stop_tap = edge_position(stop_word);
    measured = (coarse_count(stop_tap, stop_rising, stop_falling)
                - coarse_count(start_tap, start_rising, start_falling)) * PERIOD + (stop_tap - start_tap) * lsb;
    error_lsb = (measured - interval) / lsb;
    $display("%s: phase %.1f ps, interval %.1f ps, taps %0d to %0d, measured %.1f ps, error %.3f LSB", name, phase,
             interval, start_tap, stop_tap, measured, error_lsb);
    tally.check({name, "_decoded"}, start_tap >= 0 && stop_tap >= 0);
    tally.check({name, "_error"}, error_lsb >= -1.0 && error_lsb <= 1.0);
  endtask

  // Bubble
  // One tap flipped in the middle of a run, away from every transition.
  function automatic logic [TAPS-1:0] with_bubble(input logic [TAPS-1:0] word);
    for (int i = 2; i < TAPS - 2; i++)
      if (&word[i-2 +: 5] || ~|word[i-2 +: 5]) begin
        word[i] = ~word[i];
        return word;
      end
    return 'x;
  endfunction

  task automatic check_bubble(input string name, input logic [TAPS-1:0] word);
    logic [TAPS-1:0] bubbled, flipped;
    logic [5:0] span;
    logic first_found, second_found;

    bubbled = with_bubble(word);
    flipped = bubbled ^ word;
    probe_word = word;
    #1;
    {span, first_found, second_found} = {probe.span, probe.first_found, probe.second_found};
    probe_word = bubbled;
    #1;
    tally.check({name, "_flipped"}, $countones(flipped) == 1);
    tally.check({name, "_edge"}, edge_position(bubbled) == edge_position(word));
    tally.check({name, "_count"}, trim_count(bubbled) == trim_count(word));
    tally.check({name, "_logic_count"}, {probe.span, probe.first_found, probe.second_found}
                                        === {span, first_found, second_found});
  endtask

  // Sequence
  int  expected, expected_extreme, expected_first, trimmed, cycles;
  bit  word_ok;
  real lsb;
  logic [39:0] word, launch_word;

  initial begin
    #1;
    {start, stop, start_trim} = '0;
    reference_launch = 1'b0;
    reference_code = '0;
    probe_word = '0;
    fuse = FUSE;
    rst_n = 1'b0;
    repeat (3) @(posedge clk_search);
    @(negedge clk_search);
    rst_n = 1'b1;
    repeat (2) @(posedge clk_search);
    tally.check("reset_code_is_fuse", code === FUSE);

    criterion(expected, word_ok);
    $display("criterion: code %0d", expected);
    for (int level = 0; level < 32; level++)
      $display("count at code %0d = %0d, first transition at tap %0d", level, counts[level], first_taps[level]);
    tally.check("criterion_words", word_ok);

    // The launch delay must put the first transition of every launch word at the tap that the run was set up for.
    if ($value$plusargs("expect_first=%d", expected_first)) begin
      word_ok = 1'b1;
      for (int level = 0; level < 32; level++)
        if (first_taps[level] != expected_first) word_ok = 1'b0;
      tally.check("criterion_first_tap", word_ok);
    end

    // A scaled parameter file must put every code beyond the criterion on the side that it was scaled for.
    if ($value$plusargs("expect_code=%d", expected_extreme)) begin
      word_ok = expected == expected_extreme;
      for (int level = 0; level < 32; level++)
        if ((counts[level] > 0 && counts[level] <= PERIOD_TAPS) != (expected_extreme == 31)) word_ok = 1'b0;
      tally.check("criterion_extreme", word_ok);
      check_trim("trim_extreme", expected);
    end else begin
      tally.check("criterion_inside", expected > 0 && expected < 31);
      check_trim("trim_typical", expected);
      trimmed = code;

      repeat (2) @(posedge clk_ref);
      measure_lsb(lsb);
      $display("lsb_ps = %.4f", lsb);

      convert("convert_1300_early", 30.0, 1300.0, lsb, word);
      convert("convert_1300_edge", 150.0, 1300.0, lsb, word);
      convert("convert_1300_a", 420.0, 1300.0, lsb, word);
      convert("convert_1300_b", 830.0, 1300.0, lsb, word);
      convert("convert_1300_c", 1210.0, 1300.0, lsb, word);
      convert("convert_1300_d", 1640.0, 1300.0, lsb, word);
      convert("convert_1300_late", 1960.0, 1300.0, lsb, word);
      convert("convert_one_lsb", 90.0, lsb, lsb, word);
      convert("convert_250", 1800.0, 250.0, lsb, word);
      convert("convert_700", 560.0, 700.0, lsb, word);
      convert("convert_2000", 1010.0, 2000.0, lsb, word);
      convert("convert_2900", 180.0, 2900.0, lsb, word);
      convert("convert_5200", 1330.0, 5200.0, lsb, word);
      tally.check("trimmed_code_kept", code === 5'(trimmed));

      check_bubble("bubble_conversion", word);
      reference_word(trimmed, launch_word);
      check_bubble("bubble_launch", launch_word);

      // Stopped reference clock: no sample answers the first launch.
      @(negedge clk_ref);
      ref_running = 1'b0;
      trim(cycles);
      $display("clock_stop: code = %b, error = %b, cycles = %0d", code, error, cycles);
      tally.check("clock_stop_error", error === 1'b1);
      tally.check("clock_stop_code_is_fuse", code === FUSE);

      // Stopped reference clock after the first decision
      // The second launch then finds the first launch's word, whose first transition lies in taps 0 to 7, so only the
      // witness can show that the word is stale. The error must come at the second decision (edge 8).
      ref_running = 1'b1;
      repeat (4) @(posedge clk_search);
      fork
        begin
          @(posedge launch);
          @(negedge launch);
          @(negedge clk_ref);
          ref_running = 1'b0;
        end
      join_none
      trim(cycles);
      disable fork;
      $display("clock_stop_mid: code = %b, error = %b, cycles = %0d, stale word count = %0d", code, error, cycles,
               trim_count(ts));
      tally.check("clock_stop_mid_stale_word", trim_count(ts) >= 0);
      tally.check("clock_stop_mid_error", error === 1'b1 && cycles == 8);
      tally.check("clock_stop_mid_code_is_fuse", code === FUSE);
    end

    tally.report();
    $finish;
  end

  // Watchdog
  initial begin
    #5_000_000;
    tally.time_out();
  end

endmodule
