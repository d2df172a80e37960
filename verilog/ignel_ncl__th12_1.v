// ignel_ncl__th12_1: written by ignel.views.verilog (python -m ignel views verilog); do not edit
// threshold 1, weights A=1, B=1; no hysteresis: Y = (weighted sum >= 1)
// Behaviour from the threshold function, not from the transistor networks.
// specify: delays from the typical Liberty (lib/ignel_ncl__tt.lib), the slowest side state of each arc.
// Supplies are ports only (under USE_POWER_PINS); the model does not look at them.

`timescale 1ns/1ps
`default_nettype none

module ignel_ncl__th12_1 (
    input  wire A,
    input  wire B,
    output wire Y
`ifdef USE_POWER_PINS
  , inout  wire VPWR
  , inout  wire VGND
`endif
);
    assign Y = A | B;
    // (rise, fall) in ns at 0.03 ns input slew, 2 fF load, slowest side state: ignel_ncl__tt.lib
    specify
        (A => Y) = (0.069, 0.127);
        (B => Y) = (0.073, 0.141);
    endspecify
endmodule

`default_nettype wire
