// ============================================================================
// gated.v : two flops clocked through one ICGx1
// ============================================================================

module gated (
    input  wire clk,
    input  wire en,
    input  wire se,
    input  wire d0,
    input  wire d1,
    output wire q0,
    output wire q1
);

    wire gclk;

    ICGx1_ASAP7_75t_R gate (
        .CLK  (clk),
        .ENA  (en),
        .SE   (se),
        .GCLK (gclk)
    );

    DFFHQNx1_ASAP7_75t_R flop0 (
        .CLK (gclk),
        .D   (d0),
        .QN  (q0)
    );

    DFFHQNx1_ASAP7_75t_R flop1 (
        .CLK (gclk),
        .D   (d1),
        .QN  (q1)
    );

endmodule
