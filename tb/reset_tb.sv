// Reset test of the spinning sequencer: no output may be X or Z after a release of reset
`timescale 1ns / 1ps

module reset_tb;

  localparam real Half = 15.625;
  localparam int Outputs = 17;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic clock_on = 1'b1;

  logic [3:0] b, s;
  logic az_a, az_b, azb_a, azb_b, xfer_a, xfer_b, clr, store, track;

  spin_sequencer dut (
      .clk, .rst_n, .b, .s, .az_a, .az_b, .azb_a, .azb_b, .xfer_a, .xfer_b, .clr, .store, .track
  );

  always #(Half) if (clock_on) clk = ~clk;

  wire [Outputs-1:0] level = {track, store, clr, xfer_b, xfer_a, azb_b, azb_a, az_b, az_a, s, b};

  int unknown = 0;
  int samples = 0;
  int releases = 0;
  bit sampling = 1'b0;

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

    // no reset from power-up, so the registers hold X
    repeat (20) @(posedge clk);
    if (!$isunknown(level)) $fatal(1, "outputs are known before the first reset: %b", level);

    // reset between clock edges while the phase is unknown, released in the clock's high half
    repeat (7) @(negedge clk);
    #(Half / 2);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(Half / 2);
    release_reset();

    // two cycles, then a 1.5 us clock stop with reset asserted during it
    repeat (64 + 5) @(posedge clk);
    #(Half / 2);
    clock_on = 1'b0;
    #500;
    rst_n = 1'b0;
    #1000;
    clock_on = 1'b1;

    // release in the clock's low half and run two more cycles
    repeat (2) @(posedge clk);
    @(negedge clk);
    #(Half / 2);
    release_reset();
    repeat (64) @(posedge clk);

    $display("releases = %0d, samples = %0d of %0d outputs", releases, samples, Outputs);
    $display("unknown_outputs = %0d", unknown);
    $display("reset_tb end");
    $finish;
  end

  initial begin
    #20000;
    $fatal(1, "reset_tb did not reach its end");
  end

endmodule
