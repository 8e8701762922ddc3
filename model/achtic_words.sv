`timescale 1ps/1fs

// Word decoding for the benches around the model, the same rules as the Python decoder and trim_search

package achtic_words;

  localparam int TAPS = 40;
  localparam int TRIM_WINDOW = 8;
  localparam int PERIOD_TAPS = 32;
  localparam int RUN_MIN = 8;
  localparam int RUN_MAX = 24;
  localparam int EARLY_TAPS = 8;
  localparam int LATE_TAPS = 24;

  // Majority of three, end taps as sampled
  function automatic logic [TAPS-1:0] filter_bubbles(input logic [TAPS-1:0] word);
    logic [TAPS-1:0] above, below, filtered;
    above = word >> 1;
    below = word << 1;
    filtered = (below & word) | (word & above) | (below & above);
    filtered[0] = word[0];
    filtered[TAPS-1] = word[TAPS-1];
    return filtered;
  endfunction

  // Bit i set for a 1 at tap i and a 0 at tap i+1
  function automatic logic [TAPS-2:0] rising(input logic [TAPS-1:0] bits);
    return bits[TAPS-2:0] & ~bits[TAPS-1:1];
  endfunction

  // Interior runs of at least RUN_MIN taps and no run over RUN_MAX, after the filter
  function automatic bit is_snapshot(input logic [TAPS-1:0] bits);
    logic [TAPS-2:0] changes;
    int last;
    if ($isunknown(bits))
      return 1'b0;
    changes = bits[TAPS-2:0] ^ bits[TAPS-1:1];
    if (changes == '0)
      return 1'b0;
    last = -1;
    for (int i = 0; i < TAPS - 1; i++)
      if (changes[i]) begin
        if (i - last > RUN_MAX || last >= 0 && i - last < RUN_MIN)
          return 1'b0;
        last = i;
      end
    return TAPS - 1 - last <= RUN_MAX;
  endfunction

  // Tap of the most recent rising edge, -1 for a word that is no clock snapshot
  function automatic int edge_position(input logic [TAPS-1:0] word);
    logic [TAPS-1:0] bits;
    logic [TAPS-2:0] edges;
    bits = filter_bubbles(word);
    if (!is_snapshot(bits))
      return -1;
    edges = rising(bits);
    for (int i = 0; i < TAPS - 1; i++)
      if (edges[i])
        return i;
    return -1;
  endfunction

  // Taps from the first rising transition in taps 0 to 7 to the next one, counted as trim_search counts. -1 means
  // no first transition, 0 no second one on the line (the period spans more than 32 taps).
  function automatic int trim_count(input logic [TAPS-1:0] word);
    logic [TAPS-2:0] edges;
    int first;
    edges = rising(filter_bubbles(word));
    first = -1;
    for (int i = TRIM_WINDOW - 1; i >= 0; i--)
      if (edges[i] === 1'b1)
        first = i;
    if (first < 0)
      return -1;
    for (int j = first + 1; j < TAPS - 1; j++)
      if (edges[j] === 1'b1)
        return j - first;
    return 0;
  endfunction

  function automatic bit trim_keeps(input logic [TAPS-1:0] word);
    int count;
    count = trim_count(word);
    return count > 0 && count <= PERIOD_TAPS;
  endfunction

  // Whole periods of the edge that a word holds, from the counter's two captures after the event. Each tap range
  // takes the capture made half a period away from the edge that it could confuse.
  function automatic int coarse_count(input int tap, input int rising_capture, input int falling_capture);
    if (tap < EARLY_TAPS)
      return falling_capture;
    if (tap < LATE_TAPS)
      return rising_capture;
    return falling_capture - 1;
  endfunction

endpackage
