`timescale 1ps/1fs

// Unknown-output watch of the reset tests: sample(N) reads every bit at each of the next N falling edges of clk and
// marks each bit that was x or z at any of them; ever_unknown and samples keep the record.
module unknown_watch #(
  parameter int WIDTH = 1
) (
  input logic             clk,
  input logic [WIDTH-1:0] bits
);

  logic [WIDTH-1:0] ever_unknown = '0;
  int samples = 0;

  task automatic sample(input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      samples++;
      for (int i = 0; i < WIDTH; i++)
        if ($isunknown(bits[i])) ever_unknown[i] = 1'b1;
    end
  endtask

endmodule
