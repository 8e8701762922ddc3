`timescale 1ps/1fs

// Reset test of trim_search with the real-number model: every output bit of both must be known after reset
module logic_reset;

  localparam real HALF_PERIOD = 1000.0;
  localparam real PIN_HIGH = 1000.0;
  localparam int  OUTPUTS = 11 + 84;

  // Clocks
  // clk_search rises at every fourth falling edge of clk_ref.
  logic clk_ref, clk_search;
  int   ticks = 0;

  // The model reads its parameters at time 0, so every input starts 1 ps later.
  initial begin
    #1;
    clk_ref = 1'b0;
    clk_search = 1'b0;
    forever begin
      #(HALF_PERIOD);
      ticks++;
      clk_ref = ~clk_ref;
      if (ticks % 4 == 2) clk_search = ~clk_search;
    end
  end

  // Trim logic and model
  logic        rst_n, start_trim, start, stop;
  logic [4:0]  fuse, code;
  logic [39:0] ts, tp;
  logic        tw, busy, launch, witness, done, error, saturated;
  logic        clk_count, ev_start, ev_stop;

  trim_search search (.*);
  achtic_model model (.*);

  // Sampling
  logic [OUTPUTS-1:0] outputs_now;
  logic [OUTPUTS-1:0] ever_unknown = '0;
  int samples = 0;
  int unknown_bits;

  assign outputs_now = {code, busy, launch, witness, done, error, saturated, ts, tp, tw, clk_count, ev_start, ev_stop};

  task automatic sample_outputs(input int cycles);
    repeat (cycles) begin
      @(negedge clk_search);
      samples++;
      for (int i = 0; i < OUTPUTS; i++)
        if ($isunknown(outputs_now[i])) ever_unknown[i] = 1'b1;
    end
  endtask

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
    sample_outputs(3);
    rst_n = 1'b1;
    sample_outputs(10);

    // A whole search, then a conversion
    start_trim = 1'b1;
    sample_outputs(1);
    start_trim = 1'b0;
    sample_outputs(30);
    pulse_pins();
    sample_outputs(2);

    // Reset in the middle of a search, with launch high after edge 3
    start_trim = 1'b1;
    repeat (4) @(negedge clk_search);
    #1 rst_n = 1'b0;
    sample_outputs(2);
    rst_n = 1'b1;
    start_trim = 1'b0;
    sample_outputs(20);

    unknown_bits = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (ever_unknown[i]) unknown_bits++;
    if (unknown_bits > 0)
      $display("unknown bits, code first and ev_stop last: %b", ever_unknown);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_bits);
    $finish;
  end

endmodule
