// ======================================================================
// sweep5v_shift3_r_ii_i.v  functional model of R, II and I slices abutted
// ======================================================================

module sweep5v_shift3_r_ii_i (D, CLK_N, OUT, VPWR, VGND);
    input        D;
    input        CLK_N;
    output [2:0] OUT;
    inout        VPWR;
    inout        VGND;

    reg [2:0] OUT;

    always @(negedge CLK_N)
        OUT <= {OUT[1:0], D};
endmodule
