// Plate stimulus through the sequencer and the real-number model; writes VH on the grid and every held sample.
`timescale 1ns / 1ps

module frontend_model_tb;

  localparam real Half = 15.625;

  // grid: half period k starts at t0 + k * Half, in ns
  real t0 = model_support::setting("t0", 581.25);
  int cycles = 3;
  string stimulus = "step";
  real amplitude = 20e-3;
  real frequency = 100e3;
  real supply = model_support::setting("vdd", 1.8);
  real ripple = model_support::setting("ripple", 0.0);
  real ripple_frequency = model_support::setting("ripple_frequency", 100e3);
  real ripple_delay = model_support::setting("ripple_delay", 0.0);
  int ripple_steps = 8;
  string out = "model_run.txt";

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [3:0] b, s;
  logic az_a, az_b, azb_a, azb_b, xfer_a, xfer_b, clr, store, track;
  real vh = 0.0;
  real vdd;
  real vout, vadc;
  int file;

  spin_sequencer sequencer (
      .clk(clk), .rst_n(rst_n), .b(b), .s(s), .az_a(az_a), .az_b(az_b), .azb_a(azb_a),
      .azb_b(azb_b), .xfer_a(xfer_a), .xfer_b(xfer_b), .clr(clr), .store(store), .track(track));

  frontend_model dut (
      .vh(vh), .vdd(vdd), .b(b), .s(s), .az_a(az_a), .az_b(az_b), .azb_a(azb_a), .azb_b(azb_b),
      .xfer_a(xfer_a), .xfer_b(xfer_b), .clr(clr), .store(store), .track(track),
      .vout(vout), .vadc(vadc));

  // step: +VH in phi1 and phi2, -VH in phi3 and phi4, as the chain's step bench
  function automatic real plate(input int k);
    if (stimulus == "tone") return amplitude * $sin(2.0 * 3.14159265358979 * frequency * k * Half * 1e-9);
    if (k < 0) return -amplitude;
    return ((k / 16) % 4 < 2) ? amplitude : -amplitude;
  endfunction

  initial begin
    int first, last;
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("stimulus=%s", stimulus));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("ripple_steps=%d", ripple_steps));
    void'($value$plusargs("out=%s", out));
    if (stimulus != "step" && stimulus != "tone") $fatal(1, "unknown stimulus %s", stimulus);
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "can't write %s", out);

    first = -$rtoi(t0 / Half);
    last = 64 * cycles + 16;
    for (int k = first; k <= last; k++) begin
      #(t0 + k * Half - $realtime);
      vh = plate(k);
      $fwrite(file, "vh %.6f %.12e\n", $realtime, vh);
    end
    $fclose(file);
    $finish;
  end

  // The supply steps ripple_steps times a half period, starting ripple_delay after the
  // grid, so that a 32 MHz ripple is not zero at every instant that the sequencer places.
  initial begin
    real step;
    vdd = supply;
    if (ripple != 0.0) begin
      if (ripple_steps < 1) $fatal(1, "ripple_steps must be 1 or more");
      step = Half / ripple_steps;
      #(t0 + ripple_delay - $floor((t0 + ripple_delay) / step) * step);
      forever begin
        vdd = supply + ripple * $sin(2.0 * 3.14159265358979 * ripple_frequency * ($realtime - t0) * 1e-9);
        #(step);
      end
    end
  end

  // the clock first rises at t0 - 2 h, and reset releases at t0 + h
  initial begin
    #(t0 - 2 * Half);
    forever begin
      clk = 1'b1;
      #(Half) clk = 1'b0;
      #(Half);
    end
  end

  // released in the high half before the falling edge that starts half period 1
  initial #(t0 + Half / 2) rst_n = 1'b1;

  // read 1 ps after the hold, once the model has taken it
  always @(negedge track) begin
    if (rst_n === 1'b1) begin
      #0.001;
      $fwrite(file, "hold %.6f %.12e\n", $realtime - 0.001, vadc);
    end
  end

endmodule
