// ncl_bit: one dual-rail NCL full-adder bit built of Ignel's leaves only; written directly (no generator) for the routed block (block/route.tcl)
// Input register (TH22N on each rail of a, b and ci), carry (TH23 per rail), sum (TH34w2 per rail, the opposite
// carry rail weighted 2, architecture, section 6), output register (TH22N on each sum and carry-out rail),
// completion (TH12 per dual-rail signal; TH33 over the input register, TH22 over the output register, TH44 over
// the whole bit), INVX4 driving ack (Ko of the input register), INV turning the output register's completion
// into the input register's Ki. Rail 0 carries DATA0, rail 1 DATA1; both low is NULL.
// Structural, leaves only; the supply pins VPWR and VGND are joined by the router's power grid (global_connect).

module ncl_bit (
    input  wire a0,    // operand a, rail 0
    input  wire a1,    // operand a, rail 1
    input  wire b0,    // operand b, rail 0
    input  wire b1,    // operand b, rail 1
    input  wire ci0,   // carry in, rail 0
    input  wire ci1,   // carry in, rail 1
    input  wire req,   // Ki of the output register: high asks for DATA, low for NULL
    input  wire rst,   // high forces both registers to NULL
    output wire s0,    // sum, rail 0 (registered)
    output wire s1,    // sum, rail 1 (registered)
    output wire co0,   // carry out, rail 0 (registered)
    output wire co1,   // carry out, rail 1 (registered)
    output wire ack,   // Ko of the input register: high when it holds NULL
    output wire done   // completion of the bit: both registers DATA (high) or both NULL (low)
);
    // input register outputs
    wire ra0, ra1, rb0, rb1, rc0, rc1;
    // full adder outputs
    wire cy0, cy1, sm0, sm1;
    // completion
    wire da, db, dc, ds, dco, in_done, out_done, ki;

    // input register: data rail on A, Ki on B
    ignel_ncl__th22n_1 reg_a0  (.A(a0),  .B(ki), .RST(rst), .Y(ra0));
    ignel_ncl__th22n_1 reg_a1  (.A(a1),  .B(ki), .RST(rst), .Y(ra1));
    ignel_ncl__th22n_1 reg_b0  (.A(b0),  .B(ki), .RST(rst), .Y(rb0));
    ignel_ncl__th22n_1 reg_b1  (.A(b1),  .B(ki), .RST(rst), .Y(rb1));
    ignel_ncl__th22n_1 reg_c0  (.A(ci0), .B(ki), .RST(rst), .Y(rc0));
    ignel_ncl__th22n_1 reg_c1  (.A(ci1), .B(ki), .RST(rst), .Y(rc1));

    // carry: two of three rails alike
    ignel_ncl__th23_1  carry0  (.A(ra0), .B(rb0), .C(rc0), .Y(cy0));
    ignel_ncl__th23_1  carry1  (.A(ra1), .B(rb1), .C(rc1), .Y(cy1));

    // sum: the opposite carry rail weighs 2 (A), the three operand rails 1 each
    ignel_ncl__th34w2_1 sum0   (.A(cy1), .B(ra0), .C(rb0), .D(rc0), .Y(sm0));
    ignel_ncl__th34w2_1 sum1   (.A(cy0), .B(ra1), .C(rb1), .D(rc1), .Y(sm1));

    // output register: Ki from req
    ignel_ncl__th22n_1 reg_s0  (.A(sm0), .B(req), .RST(rst), .Y(s0));
    ignel_ncl__th22n_1 reg_s1  (.A(sm1), .B(req), .RST(rst), .Y(s1));
    ignel_ncl__th22n_1 reg_co0 (.A(cy0), .B(req), .RST(rst), .Y(co0));
    ignel_ncl__th22n_1 reg_co1 (.A(cy1), .B(req), .RST(rst), .Y(co1));

    // completion of each dual-rail signal
    ignel_ncl__th12_1  done_a  (.A(ra0), .B(ra1), .Y(da));
    ignel_ncl__th12_1  done_b  (.A(rb0), .B(rb1), .Y(db));
    ignel_ncl__th12_1  done_c  (.A(rc0), .B(rc1), .Y(dc));
    ignel_ncl__th12_1  done_s  (.A(s0),  .B(s1),  .Y(ds));
    ignel_ncl__th12_1  done_co (.A(co0), .B(co1), .Y(dco));

    // completion trees
    ignel_ncl__th33_1  done_in  (.A(da), .B(db), .C(dc), .Y(in_done));
    ignel_ncl__th22_1  done_out (.A(ds), .B(dco), .Y(out_done));
    ignel_ncl__th44_1  done_bit (.A(da), .B(db), .C(dc), .D(out_done), .Y(done));

    // Ko of the input register (ack, INVX4) and of the output register (Ki of the input register)
    ignel_ncl__inv_4   ack_drv  (.A(in_done), .Y(ack));
    ignel_ncl__inv_1   ki_inv   (.A(out_done), .Y(ki));
endmodule
