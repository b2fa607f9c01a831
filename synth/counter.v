module counter (
    input  wire       clk,
    input  wire       en,
    input  wire       rst_n,
    output reg  [3:0] q
);

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            q[0] <= 1'b0;
        else if (en)
            q[0] <= ~q[0];

    // each later stage toggles when the stage below falls
    genvar stage;
    generate
        for (stage = 1; stage < 4; stage = stage + 1) begin : ripple
            always @(negedge q[stage - 1] or negedge rst_n)
                if (!rst_n)
                    q[stage] <= 1'b0;
                else
                    q[stage] <= ~q[stage];
        end
    endgenerate

endmodule
