`timescale 1ns/1ps

// trim_search as the top of an ngspice d_cosim instance
// The Icarus shim in ngspice keeps each port in one 32-bit VPI word, so ts enters in two parts. The shim maps the
// instance's bit vectors onto the ports in declaration order, MSB first. clock_events counts every value change of
// clk_search that the logic sees, x and z included, so the deck can check for exactly one event per analog clock edge.
module trim_search_cosim (
  input  logic        clk_search,
  input  logic        rst_n,
  input  logic        start_trim,
  input  logic [4:0]  fuse,
  input  logic [39:32] ts_upper,
  input  logic [31:0] ts_lower,
  input  logic        tw,
  output logic [4:0]  code,
  output logic        busy,
  output logic        launch,
  output logic        witness,
  output logic        done,
  output logic        error,
  output logic        saturated,
  output logic [9:0]  clock_events
);

  trim_search logic_core (
    .clk_search, .rst_n, .start_trim, .fuse, .ts({ts_upper, ts_lower}), .tw,
    .code, .busy, .launch, .witness, .done, .error, .saturated
  );

  initial clock_events = '0;

  // The shim sets every input at time 0, which is no clock edge
  always @(clk_search)
    if ($realtime > 0.0) clock_events = clock_events + 10'd1;

endmodule
