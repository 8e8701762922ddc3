`timescale 1ns/1ps

// Reset test of trim_search: every output bit must be known once rst_n has been low
module tb_trim_search_reset;

  logic        clk_search = 1'b0;
  logic        rst_n;
  logic        start_trim = 1'b0;
  logic [4:0]  fuse = 5'b01101;
  logic [39:0] ts;
  logic        tw;
  logic [4:0]  code;
  logic        busy, launch, witness, done, error, saturated;

  trim_search dut (.*);

  always #4 clk_search = ~clk_search;

  // ts and tw stay unknown throughout, as no launch has sampled the line yet
  unknown_watch #(.WIDTH(11)) watch (.clk(clk_search), .bits({code, busy, launch, witness, done, error, saturated}));

  initial begin
    // Power-up with rst_n unknown, then reset
    #10 rst_n = 1'b0;
    #1 watch.sample(3);
    rst_n = 1'b1;
    watch.sample(20);

    // Reset in the middle of a search, with launch high after edge 3
    start_trim = 1'b1;
    repeat (4) @(negedge clk_search);
    #1 rst_n = 1'b0;
    watch.sample(2);
    rst_n = 1'b1;
    start_trim = 1'b0;
    watch.sample(20);

    $display("samples = %0d", watch.samples);
    $display("unknown_outputs = %0d", $countones(watch.ever_unknown));
    $finish;
  end

endmodule
