// ignel_ncl__fill_2: written by ignel.views.verilog (python -m ignel views verilog); do not edit
// fill leaf of 2 column(s): rails, n-well and plugs; no device, no logic.
// Supplies are ports only (under USE_POWER_PINS); without them the module has no port.

`timescale 1ns/1ps
`default_nettype none

module ignel_ncl__fill_2 (
`ifdef USE_POWER_PINS
    inout  wire VPWR
  , inout  wire VGND
`endif
);
endmodule

`default_nettype wire
