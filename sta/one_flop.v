// ============================================================================
// one_flop.v : single DFFHQNx1 for the power check
// ============================================================================

module one_flop (
    input  wire clk,
    input  wire d,
    output wire qn
);

    DFFHQNx1_ASAP7_75t_R flop (
        .CLK (clk),
        .D   (d),
        .QN  (qn)
    );

endmodule
