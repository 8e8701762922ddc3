`timescale 1ps/1fs

// Reset test of trim_search with the real-number model: every output bit of both must be known after reset
module logic_reset;

  localparam real HALF_PERIOD = 1000.0;
  localparam real PIN_HIGH = 1000.0;
  localparam int  OUTPUTS = 11 + 84;

  // Clocks
  logic clk_ref, clk_search;

  search_clocks #(.HALF_PERIOD(HALF_PERIOD)) clocks (.running(1'b1), .clk_ref, .clk_search);

  // Trim logic and model
  logic        rst_n, start_trim, start, stop;
  logic [4:0]  fuse, code;
  logic [39:0] ts, tp;
  logic        tw, busy, launch, witness, done, error, saturated;
  logic        clk_count, ev_start, ev_stop;

  trim_search search (.*);
  achtic_model model (.*);

  // Sampling
  int unknown_bits;

  unknown_watch #(.WIDTH(OUTPUTS)) watch (
    .clk(clk_search),
    .bits({code, busy, launch, witness, done, error, saturated, ts, tp, tw, clk_count, ev_start, ev_stop})
  );

  task automatic pulse_pins();
    fork
      begin start = 1'b1; #(PIN_HIGH) start = 1'b0; end
      begin stop = 1'b1; #(PIN_HIGH) stop = 1'b0; end
    join
  endtask

  // Sequence
  initial begin
    #1;
    {start, stop, start_trim} = '0;
    fuse = 5'b01101;

    // Power-up with rst_n unknown, then reset
    #10000 rst_n = 1'b0;
    repeat (2) @(posedge clk_search);

    // Both trees fire once during reset
    pulse_pins();
    watch.sample(3);
    rst_n = 1'b1;
    watch.sample(10);

    // A whole search, then a conversion
    start_trim = 1'b1;
    watch.sample(1);
    start_trim = 1'b0;
    watch.sample(30);
    pulse_pins();
    watch.sample(2);

    // Reset in the middle of a search, with launch high after edge 3
    start_trim = 1'b1;
    repeat (4) @(negedge clk_search);
    #1 rst_n = 1'b0;
    watch.sample(2);
    rst_n = 1'b1;
    start_trim = 1'b0;
    watch.sample(20);

    unknown_bits = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (watch.ever_unknown[i]) unknown_bits++;
    if (unknown_bits > 0)
      $display("unknown bits, code first and ev_stop last: %b", watch.ever_unknown);
    $display("samples = %0d", watch.samples);
    $display("unknown_outputs = %0d", unknown_bits);
    $finish;
  end

endmodule
