// Self-checking bench of the spinning sequencer driving the front-end model
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real Half = 15.625;
  localparam int Outputs = 19;
  localparam int Pairs = 27;
  localparam int Shown = 12;

  // Tolerance of a held sample against 40*VH, referred to the input. We allow the
  // design's 1.5% gain error, its 40 uV offset budget and six sigma of its worst
  // 36 uVrms input noise (0.22 mV), so a model seed never fails it by chance.
  localparam real GainTolerance = 0.015;
  localparam real InputTolerance = 0.26e-3;
  localparam real Gain = 40.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic clock_on = 1'b1;

  logic [3:0] b, s;
  logic az_a, az_b, azb_a, azb_b, xfer_a, xfer_b, clr, store, track;
  logic bypass_a, bypass_b;

  real vh = 10e-3;
  real vdd = 1.8;
  real vout, vadc;

  spin_sequencer dut (
      .clk, .rst_n, .b, .s, .az_a, .az_b, .azb_a, .azb_b, .xfer_a, .xfer_b, .clr, .store, .track,
      .bypass_a, .bypass_b
  );

  frontend_model model (
      .vh, .vdd, .b, .s, .az_a, .az_b, .azb_a, .azb_b, .xfer_a, .xfer_b, .clr, .store, .track,
      .vout, .vadc
  );

  always #(Half) if (clock_on) clk = ~clk;

  wire [Outputs-1:0] level = {bypass_b, bypass_a, track, store, clr, xfer_b, xfer_a, azb_b, azb_a, az_b, az_a, s, b};

  // Timing table
  string name[Outputs];
  int from[Outputs];
  int to[Outputs];
  bit [3:0] phases[Outputs];

  task automatic window(input int index, input string label, input int first, input int last,
                        input bit [3:0] mask);
    name[index] = label;
    from[index] = first;
    to[index] = last;
    phases[index] = mask;
  endtask

  initial begin
    for (int k = 0; k < 4; k++) begin
      window(k, $sformatf("b%0d", k + 1), 0, 16, 4'b0001 << k);
      window(4 + k, $sformatf("s%0d", k + 1), 1, 16, 4'b0001 << k);
    end
    window(8, "az_a", 1, 16, 4'b1010);
    window(9, "az_b", 1, 16, 4'b0101);
    window(10, "azb_a", 1, 14, 4'b1010);
    window(11, "azb_b", 1, 14, 4'b0101);
    window(12, "xfer_a", 5, 15, 4'b0101);
    window(13, "xfer_b", 1, 15, 4'b1010);
    window(14, "clr", 0, 2, 4'b0101);
    window(15, "store", 0, 4, 4'b0101);
    window(16, "track", 1, 14, 4'b1010);
    window(17, "bypass_a", 1, 6, 4'b1010);
    window(18, "bypass_b", 1, 6, 4'b0101);
  end

  // Reset levels: b1 and s1 on, channel B in auto-zero with its bottom plates on VCM,
  // the bypass of B's poly closed with azb_b, and store on with clr open, held until
  // half period 1 starts
  bit reset_level[Outputs];

  initial begin
    for (int index = 0; index < Outputs; index++) reset_level[index] = 1'b0;
    reset_level[0] = 1'b1;   // b1
    reset_level[4] = 1'b1;   // s1
    reset_level[9] = 1'b1;   // az_b
    reset_level[11] = 1'b1;  // azb_b
    reset_level[15] = 1'b1;  // store
    reset_level[18] = 1'b1;  // bypass_b
  end

  // h counts half periods from the release of reset; track waits for the first phi4
  function automatic bit expected(input int index, input int at);
    int phase = (at / 16) % 4;
    int k = at % 16;
    bit high = phases[index][phase] && k >= from[index] && k < to[index];
    if (at <= 0) return reset_level[index];
    if (index == 16 && at < 48) high = 1'b0;
    return high;
  endfunction

  // Connections that must never be closed together, with at least 1 h between them.
  // exempt_xy allows y to close on the very edge where x opens.
  int pair_x[Pairs];
  int pair_y[Pairs];
  bit exempt_xy[Pairs];
  bit exempt_yx[Pairs];
  string pair_reason[Pairs];
  int pairs = 0;

  task automatic pair(input int x, input int y, input bit xy, input bit yx, input string reason);
    pair_x[pairs] = x;
    pair_y[pairs] = y;
    exempt_xy[pairs] = xy;
    exempt_yx[pairs] = yx;
    pair_reason[pairs] = reason;
    pairs++;
  endtask

  initial begin
    // bias TGs share bias_in and bias_out; b_k hands over to b_k+1 on one edge
    for (int k = 0; k < 4; k++)
      for (int j = k + 1; j < 4; j++)
        pair(k, j, j == k + 1, k == 0 && j == 3, "bias lines");

    // contact C_k+1 is sensed by s_k and s_k+2 and biased by b_k+1 and b_k+3.
    // s_k opens on the edge where b_k+1 closes
    for (int k = 0; k < 4; k++) begin
      pair(4 + k, (k + 1) % 4, 1'b1, 1'b0, "plate contact");
      pair(4 + k, (k + 3) % 4, 1'b0, 1'b0, "plate contact");
    end

    // sense lines of each channel
    pair(4, 6, 1'b0, 1'b0, "channel A inputs");
    pair(5, 7, 1'b0, 1'b0, "channel B inputs");

    // auto-zero ties the channel inputs to VCM
    pair(8, 4, 1'b0, 1'b0, "channel A inputs");
    pair(8, 6, 1'b0, 1'b0, "channel A inputs");
    pair(9, 5, 1'b0, 1'b0, "channel B inputs");
    pair(9, 7, 1'b0, 1'b0, "channel B inputs");

    // sampler bottom plates
    pair(10, 12, 1'b0, 1'b0, "sampler A");
    pair(11, 13, 1'b0, 1'b0, "sampler B");

    // summing nodes take one sampler at a time, never while clr or store holds them
    pair(12, 13, 1'b0, 1'b0, "summing nodes");
    pair(14, 12, 1'b0, 1'b0, "summing nodes");
    pair(14, 13, 1'b0, 1'b0, "summing nodes");
    pair(15, 12, 1'b0, 1'b0, "summing nodes");
    pair(15, 13, 1'b0, 1'b0, "summing nodes");

    if (pairs != Pairs) $fatal(1, "pair table holds %0d pairs, not %0d", pairs, Pairs);
  end

  // Failure counts by class
  int table_failures = 0;
  int track_failures = 0;
  int break_failures = 0;
  int order_failures = 0;
  int grid_failures = 0;
  int output_failures = 0;
  int early_failures = 0;

  int first_release_failures = 0;

  int level_checks = 0;
  int edges_checked = 0;
  int break_checks = 0;
  int order_checks = 0;
  int held_samples = 0;
  int expected_holds = 0;

  task automatic report(inout int count, input string text);
    count++;
    if (count <= Shown) $display("FAIL %s", text);
  endtask

  // Half-period grid: the clock's high half is even, and h1 starts on the first
  // falling edge after release. A release while clk is low is counted as h -1,
  // which holds the levels of h0, so the next high half is h0.
  bit running = 1'b0;
  int h = 0;
  int release_count = 0;
  realtime last_clock_edge = 0.0;
  bit have_previous = 1'b0;

  function automatic string where(input int at);
    return $sformatf("release %0d, cycle %0d, phi%0d, %0d h", release_count, at / 64,
                     (at / 16) % 4 + 1, at % 16);
  endfunction

  task automatic check_levels(input int at);
    for (int index = 0; index < Outputs; index++) begin
      bit want = expected(index, at);
      level_checks++;
      if (have_previous && expected(index, at - 1) != want) begin
        edges_checked++;
        if (index == 16 && !want) expected_holds++;
      end
      if (level[index] !== want) begin
        if (index == 16)
          report(track_failures, $sformatf("track is %b at %s, table says %b", level[index],
                                           where(at), want));
        else
          report(table_failures, $sformatf("%s is %b at %s, table says %b", name[index],
                                           level[index], where(at), want));
      end
    end
    have_previous = 1'b1;
  endtask

  always @(clk) begin
    last_clock_edge = $realtime;
    if (running) begin
      h = h + 1;
      if (h % 2 != (clk ? 0 : 1)) $fatal(1, "half-period count lost the clock at %0t", $realtime);
      #(Half / 2);
      if (running) check_levels(h);
    end
  end

  // Edge monitor: every output edge on a clock edge, and every pair broken before it
  // is made again
  realtime rise_time[Outputs];
  realtime fall_time[Outputs];
  logic [Outputs-1:0] settled = '0;

  initial begin
    for (int index = 0; index < Outputs; index++) begin
      rise_time[index] = -1e9;
      fall_time[index] = -1e9;
    end
  end

  function automatic bit exempt(input int opening, input int closing);
    for (int p = 0; p < Pairs; p++) begin
      if (pair_x[p] == opening && pair_y[p] == closing && exempt_xy[p]) return 1'b1;
      if (pair_y[p] == opening && pair_x[p] == closing && exempt_yx[p]) return 1'b1;
    end
    return 1'b0;
  endfunction

  task automatic check_make(input int closing, input int opening, input realtime at,
                            input string reason);
    realtime gap = at - fall_time[opening];
    break_checks++;
    if (level[opening] !== 1'b0)
      report(break_failures, $sformatf("%s closes at %t while %s is closed (%s)",
                                       name[closing], at, name[opening], reason));
    else if (gap < Half - 0.001 && !(exempt(opening, closing) && gap < 0.001))
      report(break_failures, $sformatf("%s closes %0.3f ns after %s opens, at %t (%s)",
                                       name[closing], gap, name[opening], at, reason));
  endtask

  task automatic check_order(input int first, input realtime at, input real lead,
                             input string rule);
    order_checks++;
    if (level[first] !== 1'b0 || at - fall_time[first] < lead - 0.001)
      report(order_failures, $sformatf("%s at %t: %s", rule, at, name[first]));
  endtask

  task automatic check_within(input int inner, input int outer, input realtime at);
    order_checks++;
    if (level[inner] === 1'b1 && level[outer] !== 1'b1)
      report(order_failures, $sformatf("%s closed at %t while %s is open", name[inner], at,
                                       name[outer]));
  endtask

  realtime moved_at;
  logic [Outputs-1:0] rose, fell;

  // Auto-zeros of channels A and B and the summer's store, each closed and opened
  // again since the last release
  realtime released_at = 0.0;
  bit [2:0] zeroed = '0;

  always @(level) begin : monitor
    moved_at = $realtime;
    #0.001;
    rose = level & ~settled;
    fell = settled & ~level;
    settled = level;
    for (int index = 0; index < Outputs; index++) begin
      if (rose[index]) rise_time[index] = moved_at;
      if (fell[index]) fall_time[index] = moved_at;
    end

    if (running && (rose | fell) != 0 && moved_at != last_clock_edge)
      report(grid_failures, $sformatf("outputs %b move at %t, off the clock edges",
                                      rose | fell, moved_at));

    // Asserting reset forces phi1 at once, so its edges are not held to the rules below
    if (rst_n !== 1'b1) disable monitor;

    if (fell[10] && rise_time[10] > released_at) zeroed[0] = 1'b1;
    if (fell[11] && rise_time[11] > released_at) zeroed[1] = 1'b1;
    if (fell[15] && rise_time[15] > released_at) zeroed[2] = 1'b1;

    if ($countones(b) != 1)
      report(break_failures, $sformatf("b is %b at %t, the plate bias has no single path",
                                       b, moved_at));

    for (int p = 0; p < Pairs; p++) begin
      if (rose[pair_y[p]]) check_make(pair_y[p], pair_x[p], moved_at, pair_reason[p]);
      if (rose[pair_x[p]]) check_make(pair_x[p], pair_y[p], moved_at, pair_reason[p]);
    end

    // The bottom plate opens one clock before the DDA leaves auto-zero
    if (fell[8]) check_order(10, moved_at, 2 * Half, "azb_a not open 2 h before az_a opens");
    if (fell[9]) check_order(11, moved_at, 2 * Half, "azb_b not open 2 h before az_b opens");

    // Each transfer switch opens before its channel's inputs leave the sensed value
    if (fell[4] || fell[6] || rose[8])
      check_order(12, moved_at, Half, "xfer_a not open 1 h before channel A's inputs move");
    if (fell[5] || fell[7] || rose[9])
      check_order(13, moved_at, Half, "xfer_b not open 1 h before channel B's inputs move");

    // A poly bypass conducts only while its azb path is closed
    if (rose[17] || fell[10]) check_within(17, 10, moved_at);
    if (rose[18] || fell[11]) check_within(18, 11, moved_at);

  end

  // Held output: the ADC holds when track falls at 14 h of phi2 and phi4
  real target, allowed, error;

  always @(negedge track) begin
    if (running && rst_n === 1'b1 && zeroed != 3'b111)
      report(early_failures, $sformatf(
             "track flags a sample at %t before A, B and the summer have auto-zeroed since the release (%b)",
             $realtime, {zeroed[0], zeroed[1], zeroed[2]}));
    #(Half / 2);
    if (running && rst_n === 1'b1) begin
      target = Gain * vh;
      allowed = Gain * (GainTolerance * (vh < 0 ? -vh : vh) + InputTolerance);
      error = vadc - target;
      held_samples++;
      if (error > allowed || error < -allowed)
        report(output_failures, $sformatf(
               "held %0.3f mV at %t, want %0.3f mV within %0.3f mV (VH %0.1f mV)",
               vadc * 1e3, $realtime, target * 1e3, allowed * 1e3, vh * 1e3));
    end
  end

  function automatic int total_failures();
    return table_failures + track_failures + break_failures + order_failures + grid_failures +
           output_failures + early_failures;
  endfunction

  task automatic check_reset_state(input string when);
    for (int index = 0; index < Outputs; index++) begin
      level_checks++;
      if (level[index] !== reset_level[index]) begin
        if (index == 16)
          report(track_failures, $sformatf("track is %b in reset %s, its reset level is 0",
                                           level[index], when));
        else
          report(table_failures, $sformatf("%s is %b in reset %s, its reset level is %b",
                                           name[index], level[index], when, reset_level[index]));
      end
    end
  endtask

  task automatic release_reset;
    release_count++;
    rst_n = 1'b1;
    released_at = $realtime;
    zeroed = '0;
    h = clk ? 0 : -1;
    have_previous = 1'b0;
    running = 1'b1;
    #(Half / 4);
    check_levels(h);
  endtask

  task automatic wait_half_periods(input int count);
    repeat (count) @(clk);
  endtask

  // Until phi1 of the given cycle after the last release
  task automatic wait_cycle(input int cycle);
    while (h < 64 * cycle) @(clk);
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // reset from time zero, checked before the first clock edge and after several,
    // released mid-way through the clock's high half
    #(Half / 2);
    check_reset_state("before the first clock edge");
    wait_half_periods(9);
    #(Half / 4);
    check_reset_state("after 9 clock edges");
    #(Half / 4);
    release_reset();

    // first cycle and three more at +10 mV, then three at -15 mV from a phi1 edge
    wait_cycle(4);
    vh = -15e-3;
    wait_cycle(7);

    // reset again in the middle of phi2, released in the clock's low half
    wait_half_periods(16 + 7);
    #(Half / 4);
    running = 1'b0;
    rst_n = 1'b0;
    vh = 10e-3;
    first_release_failures = total_failures();
    #(Half / 2);
    check_reset_state("entered in phi2");
    wait_half_periods(8);
    if (clk) @(negedge clk);
    #(Half / 2);
    release_reset();
    wait_cycle(3);
    #(Half / 4);
    running = 1'b0;

    if (held_samples != expected_holds)
      report(output_failures, $sformatf("%0d held samples seen, the table holds %0d",
                                        held_samples, expected_holds));

    $display("level checks = %0d over %0d table edges, 17 outputs each half period", level_checks,
             edges_checked);
    $display("break-before-make checks = %0d on %0d pairs, order checks = %0d", break_checks,
             Pairs, order_checks);
    $display("held samples = %0d", held_samples);
    $display("table: %0d", table_failures);
    $display("track: %0d", track_failures);
    $display("break_before_make: %0d", break_failures);
    $display("order: %0d", order_failures);
    $display("off_grid: %0d", grid_failures);
    $display("output: %0d", output_failures);
    $display("flagged_before_auto_zero: %0d", early_failures);
    $display("first reset, released with clk high: %0d; second, released with clk low: %0d",
             first_release_failures, total_failures() - first_release_failures);
    $display("failures = %0d", total_failures());
    $display("sequencer_tb end");
    $finish;
  end

  initial begin
    #20000;
    $fatal(1, "sequencer_tb did not reach its end");
  end

endmodule
