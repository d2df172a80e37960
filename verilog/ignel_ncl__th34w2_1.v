// ignel_ncl__th34w2_1: written by ignel.views.verilog (python -m ignel views verilog); do not edit
// threshold 3, weights A=2, B=1, C=1, D=1; Y rises when the weighted sum >= 3, falls when every input is 0, holds otherwise
// Behaviour from the threshold function, not from the transistor networks.
// specify: delays from the typical Liberty (lib/ignel_ncl__tt.lib), the slowest side state of each arc.
// Supplies are ports only (under USE_POWER_PINS); the model does not look at them.

`timescale 1ns/1ps
`default_nettype none

module ignel_ncl__th34w2_1 (
    input  wire A,
    input  wire B,
    input  wire C,
    input  wire D,
    output reg  Y
`ifdef USE_POWER_PINS
  , inout  wire VPWR
  , inout  wire VGND
`endif
);
    wire [2:0] sum = 2 * A + B + C + D;
    wire rise = (sum >= 3);   // weighted sum reaches the threshold
    wire fall = ~(A | B | C | D);   // every input 0 (NULL)

    // Initial value: Y starts at x and stays x until the inputs first set or reset it
    // (the drawn cell powers up holding either value). An unknown rise or fall gives x.
    always @* begin
        if (rise === 1'b1)
            Y = 1'b1;
        else if (fall === 1'b1)
            Y = 1'b0;
        else if (rise !== 1'b0 || fall !== 1'b0)
            Y = 1'bx;
        // else hold
    end
    // (rise, fall) in ns at 0.03 ns input slew, 2 fF load, slowest side state: ignel_ncl__tt.lib
    specify
        (A => Y) = (0.188, 0.442);
        (B => Y) = (0.264, 0.499);
        (C => Y) = (0.267, 0.504);
        (D => Y) = (0.273, 0.528);
    endspecify
endmodule

`default_nettype wire
