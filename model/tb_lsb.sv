`timescale 1ps/1fs

// LSB of the model at one code from its own tap crossings, and the period count of one launch
module tb_lsb;
  import achtic_words::*;

  localparam real HALF_PERIOD = 1000.0;

  logic        clk_ref, start, stop, busy, launch, witness;
  logic [4:0]  code;
  logic [39:0] ts, tp;
  logic        tw, clk_count, ev_start, ev_stop;
  int          level, edge_number, count;
  real         first_crossing, last_crossing;

  achtic_model model (.*);

  // The model reads its parameters at time 0, so the inputs start 1 ps later.
  initial begin
    if (!$value$plusargs("code=%d", level))
      $fatal(1, "tb_lsb: no +code=N");
    if (level < 0 || level > 31)
      $fatal(1, "tb_lsb: code %0d outside 0 to 31", level);
    #1;
    {start, stop, busy, launch, witness} = '0;
    code = 5'(level);
    clk_ref = 1'b0;
    forever #(HALF_PERIOD) clk_ref = ~clk_ref;
  end

  initial begin
    #20000;

    // One rising edge from tap 0 to tap 39
    @(negedge model.tap[0]);
    first_crossing = $realtime;
    edge_number = model.edge_at[0];
    do @(posedge model.tap[39]); while (model.edge_at[39] != edge_number);
    last_crossing = $realtime;
    $display("lsb_ps = %.4f", (last_crossing - first_crossing) / 39.0);

    // One launch in trim mode
    busy = 1'b1;
    @(negedge clk_ref);
    launch = 1'b1;
    @(posedge ev_start);
    launch = 1'b0;
    count = trim_count(ts);
    $display("launch word %b", ts);
    if (count < 0)
      $fatal(1, "tb_lsb: no rising transition in taps 0 to %0d", TRIM_WINDOW - 1);

    // A period longer than the line leaves no second transition in the word. Its count is printed as 40, more than
    // the line can show, which the criterion drops as trim_search does.
    $display("period_beyond_line = %0d", count == 0);
    $display("taps_per_period = %0d", count == 0 ? TAPS : count);
    $finish;
  end

endmodule
