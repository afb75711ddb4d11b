// ============================================================================
// counter_tb.v : mapped counter against RTL, cycle by cycle
// ============================================================================

`timescale 1ns / 1ps

module counter_tb;

    localparam integer CYCLES = 128;
    localparam integer PERIOD = 10;

    reg        clk = 1'b0;
    reg        rst = 1'b1;
    reg        en  = 1'b0;
    wire [3:0] q_rtl;
    wire [3:0] q_gates;

    integer seed       = 32'h5eed_c1ed;
    integer cycle      = 0;
    integer mismatches = 0;
    integer resets     = 0;
    integer wraps      = 0;

    counter       rtl   (.clk(clk), .rst(rst), .en(en), .q(q_rtl));
    counter_gates gates (.clk(clk), .rst(rst), .en(en), .q(q_gates));

    always #(PERIOD / 2) clk = ~clk;

    // ---- stimulus ---------------------------------------------------------
    // Inputs change on the falling edge, so they are stable at every rising
    // edge and the outputs are compared half a period after it.
    initial begin
        @(negedge clk);
        rst = 1'b0;
        en  = 1'b1;

        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            @(negedge clk);
            if (q_gates !== q_rtl || ^q_gates === 1'bx) begin
                mismatches = mismatches + 1;
                if (mismatches <= 10)
                    $display("cycle %0d: rst=%b en=%b rtl=%b gates=%b",
                             cycle, rst, en, q_rtl, q_gates);
            end
            if (rst)
                resets = resets + 1;
            else if (en && q_rtl == 4'd0)
                wraps = wraps + 1;

            rst = ($random(seed) % 24) == 0;
            en  = ($random(seed) & 3) != 0;
        end

        $display("counter sim: %0d resets, %0d wraps", resets, wraps);
        $display("counter sim: %0d cycles, %0d mismatches", CYCLES, mismatches);
        if (resets == 0 || wraps == 0)
            $fatal(1, "stimulus reached no reset or no wrap");
        if (mismatches != 0)
            $fatal(1, "mapped counter differs from RTL");
        $finish;
    end

endmodule
