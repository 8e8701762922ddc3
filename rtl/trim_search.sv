`timescale 1ns/1ps

// Successive-approximation trim of the line's bias code, MSB first, four search cycles a bit. A bit applies its
// trial code, lets the bias settle for three cycles, launches one sample of the line and decides at the next edge
// straight from ts, which is also the first edge of the following bit. The bit is kept when one clock period spans
// at most 32 taps from the first rising transition in taps 0 to 7. A missing first transition, or a witness that
// the sample did not bring back, ends the search with error, and code returns to fuse.

module trim_search (
  input  logic        clk_search,
  input  logic        rst_n,
  input  logic        start_trim,
  input  logic [4:0]  fuse,
  input  logic [39:0] ts,
  input  logic        tw,
  output logic [4:0]  code,
  output logic        busy,
  output logic        launch,
  output logic        witness,
  output logic        done,
  output logic        error,
  output logic        saturated
);

  localparam int TAPS = 40;
  localparam int PERIOD_TAPS = 32;
  localparam int FIRST_WINDOW = 8;

  typedef enum logic [1:0] {IDLE, SEARCH, SETTLE} state_t;

  state_t      state;
  logic [1:0]  phase;
  logic [2:0]  bit_index;
  logic [4:0]  trial;
  logic [4:0]  kept;
  logic        own_code;
  logic        start_last;
  logic        busy_q, launch_q, done_q, error_q;
  logic        clock_fault;

  // Bubble filter and rising transitions
  logic [TAPS-1:0] filtered;
  logic [TAPS-2:0] rising;

  assign filtered[0] = ts[0];
  assign filtered[TAPS-1] = ts[TAPS-1];

  for (genvar i = 1; i < TAPS - 1; i++) begin : g_majority
    assign filtered[i] = (ts[i-1] & ts[i]) | (ts[i] & ts[i+1]) | (ts[i-1] & ts[i+1]);
  end

  assign rising = filtered[TAPS-2:0] & ~filtered[TAPS-1:1];

  // Period count
  logic       first_found, second_found;
  logic [5:0] first_tap, second_tap;
  logic [5:0] span;
  logic       word_ok, period_short;
  logic [4:0] kept_next;

  always_comb begin
    first_found = 1'b0;
    first_tap = '0;
    for (int i = FIRST_WINDOW - 1; i >= 0; i--)
      if (rising[i]) begin
        first_found = 1'b1;
        first_tap = 6'(i);
      end

    second_found = 1'b0;
    second_tap = '0;
    for (int j = TAPS - 2; j >= 1; j--)
      if (rising[j] && 6'(j) > first_tap) begin
        second_found = 1'b1;
        second_tap = 6'(j);
      end

    span = second_tap - first_tap;
    period_short = second_found && (span <= 6'(PERIOD_TAPS));
    kept_next = period_short ? trial : kept;
  end

  // In simulation an unknown ts or tw makes word_ok unknown, and the sequencer then takes the error branch.
  assign word_ok = first_found && (tw == witness);

  // Sequencer
  wire start_edge = start_trim & ~start_last;

  always_ff @(posedge clk_search or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      phase <= '0;
      bit_index <= '0;
      trial <= '0;
      kept <= '0;
      own_code <= 1'b0;
      start_last <= 1'b0;
      busy_q <= 1'b0;
      launch_q <= 1'b0;
      witness <= 1'b0;
      done_q <= 1'b0;
      error_q <= 1'b0;
      saturated <= 1'b0;
    end else begin
      start_last <= start_trim;

      if (clock_fault) begin
        state <= IDLE;
        busy_q <= 1'b0;
        launch_q <= 1'b0;
        own_code <= 1'b0;
      end else case (state)

        // The witness for each launch is the inverse of the tw in hand, so only a fresh sample can match it.
        IDLE:
          if (start_edge) begin
            state <= SEARCH;
            phase <= 2'd1;
            bit_index <= 3'd4;
            trial <= 5'b10000;
            kept <= '0;
            own_code <= 1'b1;
            witness <= ~tw;
            busy_q <= 1'b1;
            done_q <= 1'b0;
            error_q <= 1'b0;
            saturated <= 1'b0;
          end

        SEARCH: begin
          phase <= phase + 2'd1;

          if (phase == 2'd3)
            launch_q <= 1'b1;

          if (phase == 2'd0) begin
            launch_q <= 1'b0;
            if (word_ok) begin
              kept <= kept_next;
              if (bit_index == 3'd0) begin
                state <= SETTLE;
                trial <= kept_next;
              end else begin
                bit_index <= bit_index - 3'd1;
                trial <= kept_next | (5'b00001 << (bit_index - 3'd1));
                witness <= ~tw;
              end
            end else begin
              state <= IDLE;
              error_q <= 1'b1;
              busy_q <= 1'b0;
              own_code <= 1'b0;
            end
          end
        end

        SETTLE: begin
          phase <= phase + 2'd1;
          if (phase == 2'd3) begin
            state <= IDLE;
            busy_q <= 1'b0;
            done_q <= 1'b1;
            saturated <= (kept == 5'd0) || (kept == 5'd31);
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // Unknown clock check
  // An x or z on clk_search would read as a clock edge and advance the search on a false sample, so simulation
  // stops the search and raises error until the next reset.
`ifndef SYNTHESIS
  initial clock_fault = 1'b0;

  always @(clk_search or rst_n)
    if (rst_n === 1'b0)
      clock_fault = 1'b0;
    else if ($isunknown(clk_search))
      clock_fault = 1'b1;
`else
  assign clock_fault = 1'b0;
`endif

  assign code = own_code && !clock_fault ? trial : fuse;
  assign busy = busy_q && !clock_fault;
  assign launch = launch_q && !clock_fault;
  assign done = done_q && !clock_fault;
  assign error = error_q || clock_fault;

endmodule
