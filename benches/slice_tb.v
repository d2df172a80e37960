// slice_tb: Icarus bench of one bit slice (build/verilog/ignel_add4_bit.v, python -m ignel slice) on the leaves'
// Verilog views (verilog/ignel_ncl__*.v); written directly (no generator). Run by benches/slice_sim.py, which judges every line.
// Ignel: architecture, section 6. Four-phase environment: reset (rst high, every input NULL), then for each of the
// 8 (a, b, cin) cases a DATA phase (req and ki high, then a, b and cin on their rails; wait for done_a, done_b,
// done_s and one carry rail) and a NULL phase (inputs and cin NULL, ki and req low; wait for every done and both
// carry rails low). Every wait is bounded by STEPS steps of STEP ns; one that runs out prints a 'timeout' line.
// The lanes entering at the bottom edge (port lane) are driven with a pattern that turns by one lane a case.
// Lines (a dual-rail value printed as 1, 0, - for NULL, x for both rails high or unknown):
//   case a=A b=B cin=C s=S co=CO lanes=L bottom=P    after DATA
//   null a=A b=B cin=C s=S co=CO lanes=L bottom=P    after NULL (a, b, cin: the case it ends)
// L: the top-edge lanes, lane 0 first (done_a, done_b, done_s, then the lane bus); P: the bottom-edge lanes of
// the lane bus, lane 0 first. Last line: 'end'.

`timescale 1ns/1ps
`default_nettype none

module slice_tb;
    localparam integer LANES = 13;      // 3 x bits + 1 at bits = 4 (ignel.slice.lane_ports)
    localparam integer BUS = LANES - 3; // lane[k], k = 0 .. BUS - 1
    localparam real STEP = 0.1;         // ns a step of a wait
    localparam integer STEPS = 200;     // steps a wait may take (20 ns)

    reg a0, a1, b0, b1, ci0, ci1, ki, req, rst;
    reg [BUS-1:0] bottom;
    wire s0, s1, co0, co1, done_a, done_b, done_s;
    wire [BUS-1:0] lane;
    wire [LANES-1:0] top = {lane, done_s, done_b, done_a};   // top[j]: the net in lane j at the top edge
    integer k, n, a, b, cin;

    assign lane = bottom;

    ignel_add4_bit dut (.a0(a0), .a1(a1), .b0(b0), .b1(b1), .s0(s0), .s1(s1), .ci0(ci0), .ci1(ci1),
                        .co0(co0), .co1(co1), .ki(ki), .req(req), .rst(rst),
                        .done_a(done_a), .done_b(done_b), .done_s(done_s), .lane(lane));

    function [7:0] rail(input r0, input r1);
        rail = (r1 === 1'b1 && r0 === 1'b0) ? "1" : (r1 === 1'b0 && r0 === 1'b1) ? "0" :
               (r1 === 1'b0 && r0 === 1'b0) ? "-" : "x";
    endfunction

    task show(input [8*4-1:0] kind);
        begin
            $write("%0s a=%0d b=%0d cin=%0d s=%s co=%s lanes=", kind, a, b, cin, rail(s0, s1), rail(co0, co1));
            for (k = 0; k < LANES; k = k + 1) $write("%b", top[k]);
            $write(" bottom=");
            for (k = 0; k < BUS; k = k + 1) $write("%b", lane[k]);
            $write("\n");
        end
    endtask

    task data_wait;
        begin
            for (n = 0; n < STEPS && !(done_a === 1'b1 && done_b === 1'b1 && done_s === 1'b1 &&
                                      (co0 === 1'b1 || co1 === 1'b1)); n = n + 1)
                #(STEP);
            if (n == STEPS) $display("timeout data a=%0d b=%0d cin=%0d", a, b, cin);
        end
    endtask

    task null_wait(input [8*5-1:0] phase);
        begin
            for (n = 0; n < STEPS && !({done_a, done_b, done_s, co0, co1} === 5'b0); n = n + 1)
                #(STEP);
            if (n == STEPS) $display("timeout %0s a=%0d b=%0d cin=%0d", phase, a, b, cin);
        end
    endtask

    initial begin
        a = 0; b = 0; cin = 0;
        bottom = 10'b1001110010;
        {a0, a1, b0, b1, ci0, ci1, ki, req} = 8'b0;
        rst = 1'b1;
        #5 rst = 1'b0;
        null_wait("reset");
        for (a = 0; a < 2; a = a + 1)
            for (b = 0; b < 2; b = b + 1)
                for (cin = 0; cin < 2; cin = cin + 1) begin
                    bottom = {bottom[BUS-2:0], bottom[BUS-1]};
                    req = 1'b1;
                    ki = 1'b1;
                    #1 {a1, a0} = a ? 2'b10 : 2'b01;
                    {b1, b0} = b ? 2'b10 : 2'b01;
                    {ci1, ci0} = cin ? 2'b10 : 2'b01;
                    data_wait;
                    show("case");
                    {a0, a1, b0, b1, ci0, ci1} = 6'b0;
                    ki = 1'b0;
                    req = 1'b0;
                    null_wait("null");
                    show("null");
                end
        $display("end");
        $finish(0);
    end
endmodule

`default_nettype wire
