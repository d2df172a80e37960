// ignel_add4_bit2: written by python -m ignel slice (ignel.slice); do not edit
// Structural: 2 instances of ignel_add4_bit (verilog/ignel_add4_bit.v), bit 0 at the bottom, none flipped; Ignel: architecture, section 6.
// Bit j's carry in is bit j - 1's carry out; bit j's lane[k] is bit j - 1's top lane k (done_a, done_b,
// done_s of bit j - 1 in lanes 0-2, its lane[k] in lane k + 3); ki, req and rst are shared; x[j] is bit j's x.

`timescale 1ns/1ps
`default_nettype none

module ignel_add4_bit2 (
    input  wire [1:0] a0,
    input  wire [1:0] a1,
    input  wire [1:0] b0,
    input  wire [1:0] b1,
    output wire [1:0] s0,
    output wire [1:0] s1,
    input  wire ci0,
    input  wire ci1,
    output wire co0,
    output wire co1,
    input  wire ki,
    input  wire req,
    input  wire rst,
    output wire [1:0] done_a,
    output wire [1:0] done_b,
    output wire [1:0] done_s,
    inout  wire [9:0] lane
`ifdef USE_POWER_PINS
  , inout  wire VPWR
  , inout  wire VGND
`endif
);
    wire c0_1, c1_1;
    ignel_add4_bit bit0 (.a0(a0[0]), .a1(a1[0]), .b0(b0[0]), .b1(b1[0]), .s0(s0[0]), .s1(s1[0]), .ci0(ci0), .ci1(ci1), .co0(c0_1), .co1(c1_1), .ki(ki), .req(req), .rst(rst), .done_a(done_a[0]), .done_b(done_b[0]), .done_s(done_s[0]), .lane(lane)
`ifdef USE_POWER_PINS
      , .VPWR(VPWR), .VGND(VGND)
`endif
    );
    ignel_add4_bit bit1 (.a0(a0[1]), .a1(a1[1]), .b0(b0[1]), .b1(b1[1]), .s0(s0[1]), .s1(s1[1]), .ci0(c0_1), .ci1(c1_1), .co0(co0), .co1(co1), .ki(ki), .req(req), .rst(rst), .done_a(done_a[1]), .done_b(done_b[1]), .done_s(done_s[1]), .lane({lane[6], lane[5], lane[4], lane[3], lane[2], lane[1], lane[0], done_s[0], done_b[0], done_a[0]})
`ifdef USE_POWER_PINS
      , .VPWR(VPWR), .VGND(VGND)
`endif
    );
endmodule

`default_nettype wire
