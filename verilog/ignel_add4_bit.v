// ignel_add4_bit: written by python -m ignel slice (ignel.slice); do not edit
// Structural: leaf instances of the ignel_ncl library (verilog/*.v); Ignel: architecture, section 6.
// lane[k] enters at the bottom edge in lane k and leaves at the top edge in lane k + 3; done_a,
// done_b and done_s leave in lanes 0, 1 and 2. ki, req and rst cross straight through.

`timescale 1ns/1ps
`default_nettype none

module ignel_add4_bit (
    input  wire a0,
    input  wire a1,
    input  wire b0,
    input  wire b1,
    output wire s0,
    output wire s1,
    input  wire ci0,
    input  wire ci1,
    output wire co0,
    output wire co1,
    input  wire ki,
    input  wire req,
    input  wire rst,
    output wire done_a,
    output wire done_b,
    output wire done_s,
    inout  wire [9:0] lane
`ifdef USE_POWER_PINS
  , inout  wire VPWR
  , inout  wire VGND
`endif
);
    wire ra0, ra1, rb0, rb1, sm0, sm1;
    ignel_ncl__th22n_1 in_a0 (.A(a0), .B(ki), .RST(rst), .Y(ra0)
`ifdef USE_POWER_PINS
      , .VPWR(VPWR), .VGND(VGND)
`endif
    );
    ignel_ncl__th22n_1 in_a1 (.A(a1), .B(ki), .RST(rst), .Y(ra1)
`ifdef USE_POWER_PINS
      , .VPWR(VPWR), .VGND(VGND)
`endif
    );
    ignel_ncl__th22n_1 in_b0 (.A(b0), .B(ki), .RST(rst), .Y(rb0)
`ifdef USE_POWER_PINS
      , .VPWR(VPWR), .VGND(VGND)
`endif
    );
    ignel_ncl__th22n_1 in_b1 (.A(b1), .B(ki), .RST(rst), .Y(rb1)
`ifdef USE_POWER_PINS
      , .VPWR(VPWR), .VGND(VGND)
`endif
    );
    ignel_ncl__th23_1 carry0 (.A(ra0), .B(rb0), .C(ci0), .Y(co0)
`ifdef USE_POWER_PINS
      , .VPWR(VPWR), .VGND(VGND)
`endif
    );
    ignel_ncl__th23_1 carry1 (.A(ra1), .B(rb1), .C(ci1), .Y(co1)
`ifdef USE_POWER_PINS
      , .VPWR(VPWR), .VGND(VGND)
`endif
    );
    ignel_ncl__th34w2_1 sum0 (.A(co1), .B(ra0), .C(rb0), .D(ci0), .Y(sm0)
`ifdef USE_POWER_PINS
      , .VPWR(VPWR), .VGND(VGND)
`endif
    );
    ignel_ncl__th34w2_1 sum1 (.A(co0), .B(ra1), .C(rb1), .D(ci1), .Y(sm1)
`ifdef USE_POWER_PINS
      , .VPWR(VPWR), .VGND(VGND)
`endif
    );
    ignel_ncl__th22n_1 out_s0 (.A(sm0), .B(req), .RST(rst), .Y(s0)
`ifdef USE_POWER_PINS
      , .VPWR(VPWR), .VGND(VGND)
`endif
    );
    ignel_ncl__th22n_1 out_s1 (.A(sm1), .B(req), .RST(rst), .Y(s1)
`ifdef USE_POWER_PINS
      , .VPWR(VPWR), .VGND(VGND)
`endif
    );
    ignel_ncl__th12_1 comp_a (.A(ra0), .B(ra1), .Y(done_a)
`ifdef USE_POWER_PINS
      , .VPWR(VPWR), .VGND(VGND)
`endif
    );
    ignel_ncl__th12_1 comp_b (.A(rb0), .B(rb1), .Y(done_b)
`ifdef USE_POWER_PINS
      , .VPWR(VPWR), .VGND(VGND)
`endif
    );
    ignel_ncl__th12_1 comp_s (.A(s0), .B(s1), .Y(done_s)
`ifdef USE_POWER_PINS
      , .VPWR(VPWR), .VGND(VGND)
`endif
    );
endmodule

`default_nettype wire
