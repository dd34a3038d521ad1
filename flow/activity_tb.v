// Switching activity of the routed sequencer for report_power
`timescale 1ns / 1ps

module activity_tb;
  reg clk = 1'b0;
  reg rst_n = 1'b0;
  wire [3:0] b;
  wire [3:0] s;
  wire az_a, az_b, azb_a, azb_b, xfer_a, xfer_b, clr, store, track, bypass_a, bypass_b;
  integer cycles = 8;
  integer b_rises = 0;
  reg [3:0] b_last = 4'b0;

  spin_sequencer dut (
      .clk(clk), .rst_n(rst_n), .b(b), .s(s), .az_a(az_a), .az_b(az_b),
      .azb_a(azb_a), .azb_b(azb_b), .xfer_a(xfer_a), .xfer_b(xfer_b),
      .clr(clr), .store(store), .track(track), .bypass_a(bypass_a), .bypass_b(bypass_b));

  // 32 MHz
  always #15.625 clk = ~clk;

  // one rise of each b per spinning cycle of 1 us
  always @(b) begin
    b_rises = b_rises + (b[0] & !b_last[0]) + (b[1] & !b_last[1])
                      + (b[2] & !b_last[2]) + (b[3] & !b_last[3]);
    b_last = b;
  end

  // Reset is released between edges, and the first spinning cycle is left out of the
  // dump, so the activity is that of steady operation.
  initial begin
    #100 rst_n = 1'b1;
    #900;
    $dumpfile("activity.vcd");
    $dumpvars(2, dut);
    b_rises = 0;
    #(cycles * 1000);
    if (b_rises != 4 * cycles) begin
      $display("FAIL: %0d rises of b in %0d spinning cycles, expected %0d", b_rises, cycles, 4 * cycles);
      $fatal(1);
    end
    $display("spinning cycles = %0d, b rises = %0d", cycles, b_rises);
    $finish;
  end
endmodule
