// Reset test of the spinning sequencer: reset levels from time zero, and no output X or Z
// after a release of reset
`timescale 1ns / 1ps

module reset_tb;

  localparam real Half = 15.625;
  localparam int Outputs = 19;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic clock_on = 1'b0;

  logic [3:0] b, s;
  logic az_a, az_b, azb_a, azb_b, xfer_a, xfer_b, clr, store, track;
  logic bypass_a, bypass_b;

  spin_sequencer dut (
      .clk, .rst_n, .b, .s, .az_a, .az_b, .azb_a, .azb_b, .xfer_a, .xfer_b, .clr, .store, .track,
      .bypass_a, .bypass_b
  );

  always #(Half) if (clock_on) clk = ~clk;

  wire [Outputs-1:0] level = {bypass_b, bypass_a, track, store, clr, xfer_b, xfer_a, azb_b, azb_a, az_b, az_a, s, b};

  // b1, s1, az_b, azb_b, store and bypass_b, in the order of level
  localparam logic [Outputs-1:0] ResetLevels = {2'b10, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0,
                                                1'b1, 1'b0, 4'b0001, 4'b0001};

  int unknown = 0;
  int samples = 0;
  int releases = 0;
  int level_errors = 0;
  int reset_checks = 0;
  bit sampling = 1'b0;

  // Every output known and at its reset level
  task automatic check_reset_levels(input string when);
    reset_checks++;
    for (int index = 0; index < Outputs; index++)
      if (level[index] === 1'bx || level[index] === 1'bz) unknown++;
    if (level !== ResetLevels) begin
      level_errors++;
      $display("FAIL outputs %b %s, reset levels %b", level, when, ResetLevels);
    end
  endtask

  // Every half period from the first release on, whether the clock runs or not
  initial begin
    wait (sampling);
    forever begin
      samples++;
      for (int index = 0; index < Outputs; index++)
        if (level[index] === 1'bx || level[index] === 1'bz) unknown++;
      #(Half);
    end
  end

  task automatic release_reset;
    rst_n = 1'b1;
    releases++;
    if (!sampling) begin
      #(Half / 4);
      sampling = 1'b1;
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // reset from power-up with the clock stopped, released before the clock starts
    #(Half / 4);
    check_reset_levels("before any clock edge");
    #1000;
    check_reset_levels("after 1 us without a clock edge");
    release_reset();
    #200;
    check_reset_levels("200 ns after a release without a clock edge");
    clock_on = 1'b1;

    // reset between clock edges, held over clock edges and released in the clock's high half
    repeat (64 + 7) @(negedge clk);
    #(Half / 2);
    rst_n = 1'b0;
    #(Half / 4);
    check_reset_levels("entered between clock edges");
    repeat (3) @(posedge clk);
    #(Half / 4);
    check_reset_levels("held over three rising edges");
    #(Half / 4);
    release_reset();

    // two cycles, then a 1.5 us clock stop with reset asserted during it
    repeat (64 + 5) @(posedge clk);
    #(Half / 2);
    clock_on = 1'b0;
    #500;
    rst_n = 1'b0;
    #1000;
    check_reset_levels("asserted while the clock is stopped");
    clock_on = 1'b1;

    // release in the clock's low half and run two more cycles
    repeat (2) @(posedge clk);
    @(negedge clk);
    #(Half / 4);
    check_reset_levels("held over the restarted clock");
    #(Half / 4);
    release_reset();
    repeat (64) @(posedge clk);

    $display("releases = %0d, samples = %0d of %0d outputs, reset checks = %0d", releases,
             samples, Outputs, reset_checks);
    $display("unknown_outputs = %0d", unknown);
    $display("reset_level_errors = %0d", level_errors);
    $display("reset_tb end");
    $finish;
  end

  initial begin
    #20000;
    $fatal(1, "reset_tb did not reach its end");
  end

endmodule
