`timescale 1ps/1fs

// Real-number timing model of the Achtic macro as the logic sees it. A clock edge enters stage 0 clock_in_ps after
// clk_ref and runs down 40 inverting stages whose rise and fall delays follow the code, interpolated in
// 1 / (B + code) between the table codes. A start or stop edge reaches each leaf of its tree after that leaf's delay,
// and each flip-flop takes its tap's new level only if the tap crossed before the leaf time plus its sampling offset.
// In trim mode the clock gate passes one clk_ref edge a launch and the start bank samples when that edge is
// launch_stages past the input of stage 0.

module achtic_model (
  input  logic        clk_ref,
  input  logic        start,
  input  logic        stop,
  input  logic [4:0]  code,
  input  logic        busy,
  input  logic        launch,
  input  logic        witness,
  output logic [39:0] ts,
  output logic [39:0] tp,
  output logic        tw,
  output logic        clk_count,
  output logic        ev_start,
  output logic        ev_stop
);

  localparam int TAPS = 40;
  localparam int LEAVES = 8;
  localparam int LEAF_TAPS = 5;
  localparam int MAX_TABLE = 32;
  localparam real NEVER = 1.0e300;

  // Parameters
  string params_file;
  string names [$];
  real   values [$];

  real dac_base;
  int  table_size;
  real table_code [MAX_TABLE];
  real table_rise [MAX_TABLE];
  real table_fall [MAX_TABLE];
  real offset_rise, offset_fall;
  real clock_in;
  real leaf_start [LEAVES];
  real leaf_stop [LEAVES];
  real launch_stages;
  real slowest_stage;
  real start_latest, stop_latest;
  bit  loaded = 1'b0;

  function automatic real param(input string name);
    foreach (names[i])
      if (names[i] == name) return values[i];
    $fatal(1, "achtic_model: %s has no '%s'", params_file, name);
    return 0.0;
  endfunction

  function automatic real largest(input real a, input real b);
    return a > b ? a : b;
  endfunction

  // Stage delay against code
  // Linear in x = 1 / (B + code) between neighbouring table codes, which is exact for t = t0 + k / (B + code).
  // Codes outside the table use its end segment.
  function automatic real stage_delay(input real setting, input bit rising_output);
    int  k;
    real x, x_low, x_high, t_low, t_high;
    k = 0;
    while (k < table_size - 2 && setting > table_code[k + 1]) k++;
    x = 1.0 / (dac_base + setting);
    x_low = 1.0 / (dac_base + table_code[k]);
    x_high = 1.0 / (dac_base + table_code[k + 1]);
    t_low = rising_output ? table_rise[k] : table_fall[k];
    t_high = rising_output ? table_rise[k + 1] : table_fall[k + 1];
    return t_low + (t_high - t_low) * (x - x_low) / (x_high - x_low);
  endfunction

  initial begin
    int    file, items, number;
    string line, name, rest;
    real   value;
    bit    known;
    string expected [$];

    if (!$value$plusargs("params=%s", params_file))
      $fatal(1, "achtic_model: no +params=FILE");
    file = $fopen(params_file, "r");
    if (file == 0)
      $fatal(1, "achtic_model: cannot open %s", params_file);

    number = 0;
    while ($fgets(line, file)) begin
      number++;
      if ($sscanf(line, "%s", name) < 1 || name.substr(0, 0) == "#")
        continue;
      items = $sscanf(line, "%s %f %s", name, value, rest);
      if (items != 2)
        $fatal(1, "achtic_model: %s line %0d is not 'name value': %s", params_file, number, line);
      foreach (names[i])
        if (names[i] == name)
          $fatal(1, "achtic_model: %s line %0d repeats '%s'", params_file, number, name);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(file);

    dac_base = param("dac_base_units");
    table_size = int'(param("table_codes"));
    if (table_size < 2 || table_size > MAX_TABLE)
      $fatal(1, "achtic_model: %s gives %0d table codes, expected 2 to %0d", params_file, table_size, MAX_TABLE);
    for (int k = 0; k < table_size; k++) begin
      table_code[k] = param($sformatf("table_code_%0d", k));
      table_rise[k] = param($sformatf("stage_rise_ps_%0d", k));
      table_fall[k] = param($sformatf("stage_fall_ps_%0d", k));
      if (k > 0 && table_code[k] <= table_code[k - 1])
        $fatal(1, "achtic_model: %s table codes do not increase at table_code_%0d", params_file, k);
    end
    offset_rise = param("sample_offset_rise_ps");
    offset_fall = param("sample_offset_fall_ps");
    clock_in = param("clock_in_ps");
    for (int leaf = 0; leaf < LEAVES; leaf++) begin
      leaf_start[leaf] = param($sformatf("leaf_start_ps_%0d", leaf));
      leaf_stop[leaf] = param($sformatf("leaf_stop_ps_%0d", leaf));
    end
    launch_stages = param("launch_stages");

    // A name that nothing reads is most likely a misspelt one, so it stops the run as well.
    expected = '{"dac_base_units", "table_codes", "sample_offset_rise_ps", "sample_offset_fall_ps", "clock_in_ps",
                 "launch_stages"};
    for (int k = 0; k < table_size; k++) begin
      expected.push_back($sformatf("table_code_%0d", k));
      expected.push_back($sformatf("stage_rise_ps_%0d", k));
      expected.push_back($sformatf("stage_fall_ps_%0d", k));
    end
    for (int leaf = 0; leaf < LEAVES; leaf++) begin
      expected.push_back($sformatf("leaf_start_ps_%0d", leaf));
      expected.push_back($sformatf("leaf_stop_ps_%0d", leaf));
    end
    foreach (names[i]) begin
      known = 1'b0;
      foreach (expected[j])
        if (expected[j] == names[i]) known = 1'b1;
      if (!known)
        $fatal(1, "achtic_model: %s has an unknown name '%s'", params_file, names[i]);
    end

    // Derived timing
    slowest_stage = 0.0;
    for (int setting = 0; setting < 32; setting++)
      slowest_stage = largest(slowest_stage, largest(stage_delay(setting, 1'b1), stage_delay(setting, 1'b0)));
    if (slowest_stage <= 0.0)
      $fatal(1, "achtic_model: %s gives no positive stage delay", params_file);

    // The banks decide at the latest leaf from crossing times already seen, later still if an offset is positive.
    start_latest = leaf_start[0];
    stop_latest = leaf_stop[0];
    for (int leaf = 1; leaf < LEAVES; leaf++) begin
      start_latest = largest(start_latest, leaf_start[leaf]);
      stop_latest = largest(stop_latest, leaf_stop[leaf]);
    end
    start_latest += largest(0.0, largest(offset_rise, offset_fall));
    stop_latest += largest(0.0, largest(offset_rise, offset_fall));

    loaded = 1'b1;
  end

  // Stage delays at the present code
  real rise_delay, fall_delay;
  bit  code_known = 1'b0;

  always @(code or loaded)
    if (loaded) begin
      code_known = !$isunknown(code);
      if (code_known) begin
        rise_delay = stage_delay(code, 1'b1);
        fall_delay = stage_delay(code, 1'b0);
      end
    end

  // Unknown clock or code
  // Edges already in the line when clk_ref or code turns unknown may still land afterwards with known levels, so
  // every sample stays unknown until an edge has run the whole line on known inputs again.
  real known_from = NEVER;

  always @(clk_ref or code or loaded)
    if (loaded) begin
      if ($isunknown(clk_ref) || $isunknown(code))
        known_from = NEVER;
      else if (known_from == NEVER)
        known_from = $realtime + clock_in + TAPS * slowest_stage;
    end

  // Clock path
  // Edge numbers travel with the edges, so that a bench can tell which edge crossed a tap.
  int clock_edges = 0;
  int count_edge;

  always @(clk_ref) begin
    clock_edges++;
    count_edge <= #(clock_in) clock_edges;
    clk_count <= #(clock_in) clk_ref;
  end

  // Line
  logic [TAPS-1:0] tap;
  logic [TAPS-1:0] prior;
  logic [TAPS-1:0] level;
  real  crossed [TAPS];
  int   edge_at [TAPS];

  task automatic advance(input int i, input logic stage_in, input int edge_in);
    if ($isunknown(stage_in) || !code_known) begin
      tap[i] <= 1'bx;
    end else if (stage_in) begin
      edge_at[i] <= #(fall_delay) edge_in;
      tap[i] <= #(fall_delay) 1'b0;
    end else begin
      edge_at[i] <= #(rise_delay) edge_in;
      tap[i] <= #(rise_delay) 1'b1;
    end
  endtask

  for (genvar i = 0; i < TAPS; i++) begin : g_stage
    if (i == 0) begin : g_first
      always @(clk_count) advance(0, clk_count, count_edge);
    end else begin : g_next
      always @(tap[i - 1]) advance(i, tap[i - 1], edge_at[i - 1]);
    end

    always @(tap[i]) begin
      prior[i] = level[i];
      level[i] = tap[i];
      crossed[i] = $realtime;
    end
  end

  // Sampling
  // A flip-flop takes its tap's new level if the tap crossed before leaf time + offset, else the level before it.
  // The word holds the clock's own polarity, and the even taps carry the inverted clock.
  function automatic logic [TAPS-1:0] sample(input real event_time, input bit stop_side);
    logic [TAPS-1:0] word;
    logic taken;
    real  leaf_time, aperture;
    for (int i = 0; i < TAPS; i++) begin
      leaf_time = event_time + (stop_side ? leaf_stop[i / LEAF_TAPS] : leaf_start[i / LEAF_TAPS]);
      aperture = leaf_time + (level[i] ? offset_rise : offset_fall);
      if ($isunknown(level[i]) || aperture < known_from)
        taken = 1'bx;
      else
        taken = crossed[i] < aperture ? level[i] : prior[i];
      word[i] = i % 2 == 0 ? ~taken : taken;
    end
    return word;
  endfunction

  // Clock gate and one-shot
  // The latch is open while clk_ref is low; the one-shot arms on launch rising and lets one clk_ref pulse through.
  logic gate_latch = 1'b0;
  logic one_shot = 1'b0;
  logic gate = 1'b0;
  logic gate_last;
  logic launch_pulse = 1'b0;
  real  launch_delay = 0.0;

  always @(clk_ref or launch)
    if (clk_ref === 1'b0)
      gate_latch = launch;
    else if ($isunknown(clk_ref) && gate_latch !== launch)
      gate_latch = 1'bx;

  always @(launch)
    if (launch === 1'b1)
      one_shot = 1'b1;
    else if ($isunknown(launch))
      one_shot = 1'bx;

  // Launch delay from the gated clk_ref edge, referred to the start pin
  // The launch path is sized so that the start bank's mean aperture, rise and fall offsets averaged over the leaves,
  // falls when the edge is launch_stages past the input of stage 0.
  function automatic real launch_equivalent();
    real along, leaves;
    int  j;
    along = 0.0;
    for (j = 0; j + 1 <= launch_stages; j++)
      along += j % 2 == 0 ? fall_delay : rise_delay;
    along += (launch_stages - j) * (j % 2 == 0 ? fall_delay : rise_delay);
    leaves = 0.0;
    for (int leaf = 0; leaf < LEAVES; leaf++)
      leaves += leaf_start[leaf] / LEAVES;
    return clock_in + along - leaves - (offset_rise + offset_fall) / 2.0;
  endfunction

  // Gate output, referred to the start pin
  always @(clk_ref) begin
    gate_last = gate;
    if (clk_ref === 1'b1 && gate_latch === 1'b1 && one_shot === 1'b1) begin
      one_shot = 1'b0;
      gate = code_known ? 1'b1 : 1'bx;
      if (code_known) begin
        launch_delay = launch_equivalent();
        if (launch_delay < 0.0)
          $fatal(1, "achtic_model: %s puts the launch %.2f ps before its clk_ref edge", params_file, -launch_delay);
      end
    end else if (clk_ref === 1'b0 || clk_ref === 1'b1 && (gate_latch === 1'b0 || one_shot === 1'b0)) begin
      gate = 1'b0;
    end else if (gate === 1'b1 || gate_latch !== 1'b0 && one_shot !== 1'b0) begin
      gate = 1'bx;
    end
    if (gate !== gate_last)
      launch_pulse <= #(launch_delay) gate;
  end

  // Trees
  // The pin, or the gated clock in trim mode, is referred to the start pin. Each side decides at its latest leaf.
  logic start_side, start_leaf, stop_leaf;

  assign start_side = busy ? launch_pulse : start;

  always @(start_side) start_leaf <= #(start_latest) start_side;
  always @(stop) stop_leaf <= #(stop_latest) stop;

  // Banks at power-up
  // A real flip-flop powers up at 0 or 1, and the trim's witness check needs a definite tw, so the banks start
  // cleared rather than unknown.
  initial begin
    ts = '0;
    tp = '0;
    tw = 1'b0;
  end

  // Start bank and witness
  always @(start_leaf)
    if (start_leaf === 1'b1) begin
      ts = sample($realtime - start_latest, 1'b0);
      tw = witness;
      ev_start = 1'b1;
    end else if (start_leaf === 1'b0) begin
      ev_start = 1'b0;
    end else begin
      ts = 'x;
      tw = 1'bx;
      ev_start = 1'bx;
    end

  // Stop bank
  always @(stop_leaf)
    if (stop_leaf === 1'b1) begin
      tp = sample($realtime - stop_latest, 1'b1);
      ev_stop = 1'b1;
    end else if (stop_leaf === 1'b0) begin
      ev_stop = 1'b0;
    end else begin
      tp = 'x;
      ev_stop = 1'bx;
    end

endmodule
