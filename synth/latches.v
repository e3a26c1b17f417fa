// Two latches: one open while its enable is high, one open while it is low with an active-low clear.
module latches (
    input  wire       gate,
    input  wire       gate_n,
    input  wire       rst_n,
    input  wire [1:0] d,
    output reg  [1:0] q
);
    always @*
        if (gate)
            q[0] = d[0];

    always @*
        if (!rst_n)
            q[1] = 1'b0;
        else if (!gate_n)
            q[1] = d[1];
endmodule
