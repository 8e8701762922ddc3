`timescale 1ps/1fs

// Unknown inputs of the model must show as unknown outputs, and known inputs must bring known outputs back
module tb_unknown;

  localparam real HALF_PERIOD = 1000.0;
  localparam real PIN_HIGH = 1000.0;

  logic        clk_ref, start, stop, busy, launch, witness;
  logic [4:0]  code;
  logic [39:0] ts, tp;
  logic        tw, clk_count, ev_start, ev_stop;
  bit          clock_unknown = 1'b0;

  achtic_model model (.*);

  bench_checks tally ();

  // The model reads its parameters at time 0, so every input starts 1 ps later.
  initial begin
    #1;
    clk_ref = 1'b0;
    forever #(HALF_PERIOD) clk_ref = clock_unknown ? 1'bx : clk_ref === 1'b1 ? 1'b0 : 1'b1;
  end

  task automatic convert();
    fork
      begin start = 1'b1; #(PIN_HIGH) start = 1'b0; end
      begin #300 stop = 1'b1; #(PIN_HIGH) stop = 1'b0; end
    join
    #2000;
  endtask

  function automatic bit all_unknown(input logic [39:0] word);
    for (int i = 0; i < 40; i++)
      if (!$isunknown(word[i])) return 1'b0;
    return 1'b1;
  endfunction

  initial begin
    #1;
    {start, stop, busy, launch, witness} = '0;
    code = 5'd6;
    #20000;

    convert();
    tally.check("known", !$isunknown({ts, tp, tw, clk_count, ev_start, ev_stop}));

    // Unknown code
    code = 5'bx0110;
    #5000;
    convert();
    tally.check("code_ts", all_unknown(ts));
    tally.check("code_tp", all_unknown(tp));
    code = 5'd6;
    #5000;
    convert();
    tally.check("code_recovers", !$isunknown({ts, tp}));

    // Unknown clock
    clock_unknown = 1'b1;
    #5000;
    tally.check("clock_count", $isunknown(clk_count));
    convert();
    tally.check("clock_ts", all_unknown(ts));
    tally.check("clock_tp", all_unknown(tp));
    clock_unknown = 1'b0;
    #8000;
    convert();
    tally.check("clock_recovers", !$isunknown({ts, tp, clk_count}));

    // Unknown start pin
    start = 1'bx;
    #2000;
    tally.check("start_ev", $isunknown(ev_start));
    tally.check("start_ts", all_unknown(ts));
    tally.check("start_tw", $isunknown(tw));
    tally.check("start_leaves_stop", !$isunknown({tp, ev_stop}));
    start = 1'b0;

    // Unknown stop pin
    stop = 1'bx;
    #2000;
    tally.check("stop_ev", $isunknown(ev_stop));
    tally.check("stop_tp", all_unknown(tp));
    stop = 1'b0;
    #2000;
    convert();
    tally.check("pins_recover", !$isunknown({ts, tp, tw, ev_start, ev_stop}));

    tally.report();
    $finish;
  end

endmodule
