// routed_bench: Icarus bench of the routed block's netlist (build/block/6_final.v, fill leaves included) on the
// leaves' Verilog views; written directly (no generator). Run by block/routed_link.py (make routed-link).
// Reset, then for each of the 8 operand cases one DATA wave (req high) and one NULL wave (req low):
// after DATA, s and co carry the sum and carry of a + b + ci on their rails, done is 1 and ack 0;
// after NULL, every rail is 0, done is 0 and ack 1. Prints one line a wave, then the figures and "done".

`timescale 1ns/1ps
`default_nettype none

module routed_bench;
    reg a0, a1, b0, b1, ci0, ci1, req, rst;
    wire s0, s1, co0, co1, ack, done;
    supply1 vpwr;
    supply0 vgnd;
    integer k, a, b, ci, sum, waves, mismatches;

    ncl_bit dut (.a0(a0), .a1(a1), .b0(b0), .b1(b1), .ci0(ci0), .ci1(ci1), .req(req), .rst(rst),
                 .s0(s0), .s1(s1), .co0(co0), .co1(co1), .ack(ack), .done(done), .VPWR(vpwr), .VGND(vgnd));

    // compare the outputs {s1, s0, co1, co0, done, ack} with what the wave should leave
    task check(input [8*4-1:0] wave, input [5:0] want);
        begin
            waves = waves + 1;
            if ({s1, s0, co1, co0, done, ack} !== want) begin
                mismatches = mismatches + 1;
                $display("wave %0d %0s a=%0d b=%0d ci=%0d: s1 s0 co1 co0 done ack = %b, expected %b",
                         waves, wave, a, b, ci, {s1, s0, co1, co0, done, ack}, want);
            end else
                $display("wave %0d %0s a=%0d b=%0d ci=%0d: ok", waves, wave, a, b, ci);
        end
    endtask

    initial begin
        waves = 0;
        mismatches = 0;
        a = 0; b = 0; ci = 0;
        {a0, a1, b0, b1, ci0, ci1, req} = 7'b0;
        rst = 1'b1;
        #10 rst = 1'b0;
        #10 check("null", 6'b000001);
        for (k = 0; k < 8; k = k + 1) begin
            a = k[2]; b = k[1]; ci = k[0];
            sum = a + b + ci;
            {a1, a0} = a ? 2'b10 : 2'b01;
            {b1, b0} = b ? 2'b10 : 2'b01;
            {ci1, ci0} = ci ? 2'b10 : 2'b01;
            req = 1'b1;
            #10 check("data", {sum[0], ~sum[0], sum[1], ~sum[1], 1'b1, 1'b0});
            {a0, a1, b0, b1, ci0, ci1, req} = 7'b0;
            #10 check("null", 6'b000001);
        end
        $display("bench_waves = %0d", waves);
        $display("bench_mismatches = %0d", mismatches);
        $display("done");
        $finish(0);
    end
endmodule

`default_nettype wire
