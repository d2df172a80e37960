// ignel_ncl__inv_4: written by ignel.views.verilog (python -m ignel views verilog); do not edit
// inverter: Y = ~A (4 finger(s))
// Behaviour from the threshold function, not from the transistor networks.
// No specify block yet: delays come later from the typical Liberty.
// Supplies are ports only (under USE_POWER_PINS); the model does not look at them.

`timescale 1ns/1ps
`default_nettype none

module ignel_ncl__inv_4 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
  , inout  wire VPWR
  , inout  wire VGND
`endif
);
    assign Y = ~A;
endmodule

`default_nettype wire
