// ======================================================================
// sweep5v_flop_r.v  functional model of circuit R
// ======================================================================

module sweep5v_flop_r (D, CLK_N, Q, VPWR, VGND);
    input  D;
    input  CLK_N;
    output Q;
    inout  VPWR;
    inout  VGND;

    reg Q;

    always @(negedge CLK_N)
        Q <= D;
endmodule
