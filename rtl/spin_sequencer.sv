// Four-phase spinning sequencer for the corspin front end.
// A clock counter walks the 64 half periods of one spinning cycle. Every output is the
// AND of a rising-edge and a falling-edge register, each holding "high in this half
// period or the next", so edges land on the half-period grid without a clock mux.
// This stays glitch-free because no output has a single low half period between highs.
// While rst_n is low the outputs hold the reset levels, from power-up on, and half period 1
// of phi1 starts on the first falling edge after release. track stays low until the first
// phi4 after reset, since no channel has auto-zeroed before it.
`timescale 1ns / 1ps

module spin_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] b,
    output logic [3:0] s,
    output logic       az_a,
    output logic       az_b,
    output logic       azb_a,
    output logic       azb_b,
    output logic       xfer_a,
    output logic       xfer_b,
    output logic       clr,
    output logic       store,
    output logic       track,
    output logic       bypass_a,
    output logic       bypass_b
);

  localparam int Outputs = 19;

  // Levels in half period h (0 to 63) of the cycle
  function automatic logic [Outputs-1:0] level(input logic [5:0] h);
    logic [1:0] phase;
    logic [3:0] k;
    logic odd;
    logic [Outputs-1:0] v;
    phase = h[5:4];
    k = h[3:0];
    odd = phase[0];
    v = '0;
    v[phase] = 1'b1;                                   // b: whole phase
    v[4 + phase] = (k >= 1);                           // s: 1 to 16
    v[8]  = odd && (k >= 1);                           // az_a
    v[9]  = !odd && (k >= 1);                          // az_b
    v[10] = odd && (k >= 1) && (k < 14);               // azb_a
    v[11] = !odd && (k >= 1) && (k < 14);              // azb_b
    v[12] = !odd && (k >= 5) && (k < 15);              // xfer_a
    v[13] = odd && (k >= 1) && (k < 15);               // xfer_b
    v[14] = !odd && (k < 2);                           // clr
    v[15] = !odd && (k < 4);                           // store
    v[16] = odd && (k >= 1) && (k < 14);               // track
    // The sampler's auto-zero poly is bypassed while the DDA settles from the last phase,
    // so the poly band-limits only what is left when the bypass opens at 6 h.
    v[17] = odd && (k >= 1) && (k < 6);                // bypass_a
    v[18] = !odd && (k >= 1) && (k < 6);               // bypass_b
    return v;
  endfunction

  function automatic logic [Outputs-1:0] span(input logic [5:0] h);
    return level(h) | level(h + 6'd1);
  endfunction

  // Reset levels: b1 and s1 on, so channel A senses the biased plate as in half period 1
  // of phi1, channel B in auto-zero on VCM, and store on with clr open, which keeps the
  // summer's outputs off VCM, with each bypass at its azb's level. Channel A stays out of
  // auto-zero because s1 must conduct from the first falling edge after release, which may
  // come just after the release.
  localparam logic [Outputs-1:0] ResetLevels = 19'b10_0_1000_1010_0001_0001;

  logic [4:0] count;
  logic [Outputs-1:0] rise_hold;
  logic [Outputs-1:0] fall_hold;

  // Icarus runs always_comb once at time zero, so a reset held low from power-up
  // reaches the registers without any edge on rst_n.
  logic reset;
  always_comb reset = !rst_n;

  // Half period 1 starts on the first falling edge after release. A release in
  // the clock's low half must not let the next rising edge step to half period
  // 2 first, so the rising-edge registers wait until a falling edge has passed.
  // Until then the outputs keep the reset levels.
  logic started;
  always_ff @(negedge clk or posedge reset) begin
    if (reset) started <= 1'b0;
    else started <= 1'b1;
  end

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      count <= '0;
      rise_hold <= span(6'd0);
    end else if (started) begin
      count <= count + 5'd1;
      rise_hold <= span({count + 5'd1, 1'b0});
    end
  end

  always_ff @(negedge clk or posedge reset) begin
    if (reset) begin
      fall_hold <= ResetLevels;
    end else begin
      fall_hold <= span({count, 1'b1});
    end
  end

  // Armed at the start of the first phi4, before track rises at 1 h
  logic armed;
  always_ff @(posedge clk or posedge reset) begin
    if (reset) armed <= 1'b0;
    else if (count == 5'd23) armed <= 1'b1;
  end

  logic [Outputs-1:0] out;
  assign out = rise_hold & fall_hold;

  assign b      = out[3:0];
  assign s      = out[7:4];
  assign az_a   = out[8];
  assign az_b   = out[9];
  assign azb_a  = out[10];
  assign azb_b  = out[11];
  assign xfer_a = out[12];
  assign xfer_b = out[13];
  assign clr    = out[14];
  assign store  = out[15];
  assign track  = out[16] & armed;
  assign bypass_a = out[17];
  assign bypass_b = out[18];

endmodule
