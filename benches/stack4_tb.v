// stack4_tb: Icarus bench of four bit slices (build/verilog/ignel_add4_bit.v, python -m ignel slice) stacked as in
// the macro, on the leaves' Verilog views (verilog/ignel_ncl__*.v); written directly (no generator). Run by
// benches/slice_sim.py, which judges every line. Ignel: architecture, section 6.
// Stack: bit i's ci0, ci1 are bit i-1's co0, co1 (bit 0's the bench's carry-in rails); bit i's bottom lane k is bit
// i-1's top lane k, and a slice's top lanes are its done_a, done_b, done_s, then its lane bus (lane[k] in top lane
// k + 3); bit 0's bottom lane 0 is the carry-in's completion, a TH12 on the carry-in rails (the carry-in slice is
// not built yet), its other bottom lanes have no net. ki, req and rst go to every slice.
// Four-phase environment as benches/slice_tb.v: reset, then per case a DATA phase (req and ki high, then the
// operands and carry-in on their rails) and a NULL phase (every rail NULL, ki and req low). Every wait is bounded by
// STEPS steps of STEP ns; one that runs out prints a 'timeout' line.
// Cases: all 256 x 2 (a, b, cin); DATA waits until every top lane of bit 3 and one of its carry rails is high, NULL
// until every top lane and every carry rail is low. Then 9 hold cases (below). One line a case:
//   case a=A b=B cin=C s=S co=CO lanes=L null_s=S null_co=CO null_lanes=L
//   hold a=A b=B cin=C s=S co=CO lanes=L null_s=S null_co=CO null_lanes=L
// A, B, S: the words' rails, bit 3 first (1, 0, - for NULL, x for both rails high or unknown); C, CO: one such
// character; L: the top-edge lanes of bit 3, lane 0 first; null_*: the same after the NULL phase. Last line: 'end'.

`timescale 1ns/1ps
`default_nettype none

module stack4_tb;
    localparam integer BITS = 4;
    localparam integer LANES = 13;      // 3 x BITS + 1 (ignel.slice.lane_ports)
    localparam integer BUS = LANES - 3; // a slice's lane[k], k = 0 .. BUS - 1
    localparam real STEP = 0.1;         // ns a step of a wait
    localparam integer STEPS = 400;     // steps a wait may take (40 ns)
    localparam integer SETTLE = 100;    // steps a hold case waits after its wait (10 ns), for the carries and
                                        // sums that can complete, and to show the held lanes stay low
    localparam integer HOLDS = 9;

    reg [BITS-1:0] a0, a1, b0, b1;
    reg ci0, ci1, ki, req, rst;
    wire [BITS:0] c0, c1;               // c0[i], c1[i]: the carry into bit i; c0[BITS], c1[BITS] the carry out
    wire [BITS-1:0] s0, s1, done_a, done_b, done_s;
    wire cin_done;
    wire [BUS-1:0] bottom0, bottom1, bottom2, bottom3;   // each slice's lane bus (its bottom-edge lanes)
    wire [LANES-1:0] top0, top1, top2, top3;             // each slice's top-edge lanes, lane 0 first
    wire [BUS-1:1] open0;                                // bit 0's bottom lanes 1 .. BUS-1: no net below
    integer k, n, a, b, cin, h;
    reg [8:0] want;                     // {cin_done, done_b, done_a} a hold case waits for
    reg [3:0] hold_a [0:HOLDS-1];
    reg [3:0] hold_b [0:HOLDS-1];
    reg hold_cin [0:HOLDS-1];
    reg [8*3-1:0] hold_null [0:HOLDS-1];

    assign c0[0] = ci0;
    assign c1[0] = ci1;
    ignel_ncl__th12_1 cin_comp (.A(ci0), .B(ci1), .Y(cin_done));

    assign bottom0 = {open0, cin_done};
    assign top0 = {bottom0, done_s[0], done_b[0], done_a[0]};
    assign bottom1 = top0[BUS-1:0];
    assign top1 = {bottom1, done_s[1], done_b[1], done_a[1]};
    assign bottom2 = top1[BUS-1:0];
    assign top2 = {bottom2, done_s[2], done_b[2], done_a[2]};
    assign bottom3 = top2[BUS-1:0];
    assign top3 = {bottom3, done_s[3], done_b[3], done_a[3]};

    ignel_add4_bit bit0 (.a0(a0[0]), .a1(a1[0]), .b0(b0[0]), .b1(b1[0]), .s0(s0[0]), .s1(s1[0]),
                         .ci0(c0[0]), .ci1(c1[0]), .co0(c0[1]), .co1(c1[1]), .ki(ki), .req(req), .rst(rst),
                         .done_a(done_a[0]), .done_b(done_b[0]), .done_s(done_s[0]), .lane(bottom0));
    ignel_add4_bit bit1 (.a0(a0[1]), .a1(a1[1]), .b0(b0[1]), .b1(b1[1]), .s0(s0[1]), .s1(s1[1]),
                         .ci0(c0[1]), .ci1(c1[1]), .co0(c0[2]), .co1(c1[2]), .ki(ki), .req(req), .rst(rst),
                         .done_a(done_a[1]), .done_b(done_b[1]), .done_s(done_s[1]), .lane(bottom1));
    ignel_add4_bit bit2 (.a0(a0[2]), .a1(a1[2]), .b0(b0[2]), .b1(b1[2]), .s0(s0[2]), .s1(s1[2]),
                         .ci0(c0[2]), .ci1(c1[2]), .co0(c0[3]), .co1(c1[3]), .ki(ki), .req(req), .rst(rst),
                         .done_a(done_a[2]), .done_b(done_b[2]), .done_s(done_s[2]), .lane(bottom2));
    ignel_add4_bit bit3 (.a0(a0[3]), .a1(a1[3]), .b0(b0[3]), .b1(b1[3]), .s0(s0[3]), .s1(s1[3]),
                         .ci0(c0[3]), .ci1(c1[3]), .co0(c0[4]), .co1(c1[4]), .ki(ki), .req(req), .rst(rst),
                         .done_a(done_a[3]), .done_b(done_b[3]), .done_s(done_s[3]), .lane(bottom3));

    // Hold cases: one operand rail pair (a bit of a or b, or the carry-in) held NULL, every other DATA. Only the
    // held signal's completion stays low among the nine operand completions (done_a, done_b of each bit and the
    // carry-in's), so each of those lanes is the one low lane in exactly one case: that pins each to its position.
    // a = b in each, and the word's bit at the held position equals the carry into that bit (the carry-in for bit
    // 0, else the word's bit below), so every carry completes (two equal DATA inputs of each TH23) and only the
    // held bit's sum stays NULL:
    // done_s of bit i is low in the two cases that hold a or b of bit i (bit 0's also when the carry-in is held),
    // which tells it from done_a and done_b of the same bit, each low in one of them.
    initial begin
        hold_null[0] = "a0";  hold_a[0] = 4'b1010; hold_b[0] = 4'b1010; hold_cin[0] = 1'b0;
        hold_null[1] = "a1";  hold_a[1] = 4'b0011; hold_b[1] = 4'b0011; hold_cin[1] = 1'b1;
        hold_null[2] = "a2";  hold_a[2] = 4'b1110; hold_b[2] = 4'b1110; hold_cin[2] = 1'b0;
        hold_null[3] = "a3";  hold_a[3] = 4'b1101; hold_b[3] = 4'b1101; hold_cin[3] = 1'b1;
        hold_null[4] = "b0";  hold_a[4] = 4'b0101; hold_b[4] = 4'b0101; hold_cin[4] = 1'b1;
        hold_null[5] = "b1";  hold_a[5] = 4'b1000; hold_b[5] = 4'b1000; hold_cin[5] = 1'b1;
        hold_null[6] = "b2";  hold_a[6] = 4'b1001; hold_b[6] = 4'b1001; hold_cin[6] = 1'b0;
        hold_null[7] = "b3";  hold_a[7] = 4'b0001; hold_b[7] = 4'b0001; hold_cin[7] = 1'b1;
        hold_null[8] = "cin"; hold_a[8] = 4'b0110; hold_b[8] = 4'b0110; hold_cin[8] = 1'b0;
    end

    function [7:0] rail(input r0, input r1);
        rail = (r1 === 1'b1 && r0 === 1'b0) ? "1" : (r1 === 1'b0 && r0 === 1'b1) ? "0" :
               (r1 === 1'b0 && r0 === 1'b0) ? "-" : "x";
    endfunction

    task word(input [BITS-1:0] r0, input [BITS-1:0] r1);
        for (k = BITS - 1; k >= 0; k = k - 1) $write("%s", rail(r0[k], r1[k]));
    endtask

    task lanes;
        for (k = 0; k < LANES; k = k + 1) $write("%b", top3[k]);
    endtask

    task show_data(input [8*4-1:0] kind);
        begin
            $write("%0s a=", kind);
            word(a0, a1);
            $write(" b=");
            word(b0, b1);
            $write(" cin=%s s=", rail(ci0, ci1));
            word(s0, s1);
            $write(" co=%s lanes=", rail(c0[BITS], c1[BITS]));
            lanes;
        end
    endtask

    task show_null;
        begin
            $write(" null_s=");
            word(s0, s1);
            $write(" null_co=%s null_lanes=", rail(c0[BITS], c1[BITS]));
            lanes;
            $write("\n");
        end
    endtask

    task apply(input [3:0] wa, input [3:0] wb, input wc);
        begin
            req = 1'b1;
            ki = 1'b1;
            #1 a1 = wa;
            a0 = ~wa;
            b1 = wb;
            b0 = ~wb;
            ci1 = wc;
            ci0 = ~wc;
        end
    endtask

    task null_phase(input [8*5-1:0] phase);
        begin
            {a0, a1, b0, b1, ci0, ci1} = 0;
            ki = 1'b0;
            req = 1'b0;
            for (n = 0; n < STEPS && !(top3 === 0 && c0[BITS:1] === 0 && c1[BITS:1] === 0); n = n + 1)
                #(STEP);
            if (n == STEPS) $display("timeout %0s a=%0d b=%0d cin=%0d", phase, a, b, cin);
        end
    endtask

    initial begin
        a = 0; b = 0; cin = 0;
        {a0, a1, b0, b1, ci0, ci1, ki, req} = 0;
        rst = 1'b1;
        #5 rst = 1'b0;
        null_phase("reset");
        for (a = 0; a < 16; a = a + 1)
            for (b = 0; b < 16; b = b + 1)
                for (cin = 0; cin < 2; cin = cin + 1) begin
                    apply(a, b, cin);
                    for (n = 0; n < STEPS && !(&top3 === 1'b1 && (c0[BITS] === 1'b1 || c1[BITS] === 1'b1));
                         n = n + 1)
                        #(STEP);
                    if (n == STEPS) $display("timeout data a=%0d b=%0d cin=%0d", a, b, cin);
                    show_data("case");
                    null_phase("null");
                    show_null;
                end
        for (h = 0; h < HOLDS; h = h + 1) begin
            a = hold_a[h]; b = hold_b[h]; cin = hold_cin[h];
            apply(a, b, cin);
            if (h < 4) {a1[h], a0[h]} = 2'b00;
            else if (h < 8) {b1[h - 4], b0[h - 4]} = 2'b00;
            else {ci1, ci0} = 2'b00;
            // every operand completion high but the held one's, read at each slice (not through the lanes)
            want = 9'h1ff;
            want[h] = 1'b0;
            for (n = 0; n < STEPS && !({cin_done, done_b, done_a} === want); n = n + 1)
                #(STEP);
            if (n == STEPS) $display("timeout hold %0s a=%0d b=%0d cin=%0d", hold_null[h], a, b, cin);
            #(SETTLE * STEP);
            show_data("hold");
            null_phase("null");
            show_null;
        end
        $display("end");
        $finish(0);
    end
endmodule

`default_nettype wire
