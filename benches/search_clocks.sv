`timescale 1ps/1fs

// The macro's two clocks for the benches around the real-number model: clk_ref at 1 / (2 HALF_PERIOD), and
// clk_search, which rises at every fourth falling edge of clk_ref. While running is low clk_ref holds its level,
// so a bench that stops it after a falling edge leaves it low, and restarting it keeps its phase to clk_search.
// The model reads its parameters at time 0, so both clocks start 1 ps later.
module search_clocks #(
  parameter real HALF_PERIOD = 1000.0
) (
  input  bit   running,
  output logic clk_ref,
  output logic clk_search
);

  int ticks = 0;

  initial begin
    #1;
    clk_ref = 1'b0;
    clk_search = 1'b0;
    forever begin
      #(HALF_PERIOD);
      ticks++;
      if (running) clk_ref = ticks[0];
      if (ticks % 4 == 2) clk_search = ~clk_search;
    end
  end

endmodule
