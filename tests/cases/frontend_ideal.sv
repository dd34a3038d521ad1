// Ideal stand-in for the front-end model: 40*VH, held when track falls
`timescale 1ns / 1ps

module frontend_model (
    input  real        vh,
    input  real        vdd,
    input  logic [3:0] b,
    input  logic [3:0] s,
    input  logic       az_a, az_b, azb_a, azb_b, xfer_a, xfer_b, clr, store, track,
    output real        vout,
    output real        vadc
);
  real held = 0.0;

  assign vout = 40.0 * vh;

  always @(negedge track) held = vout;

  assign vadc = track ? vout : held;

endmodule
