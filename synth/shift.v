// Four-bit shift register with an active-low asynchronous reset.
module shift (
    input  wire clk,
    input  wire rst_n,
    input  wire d,
    output wire q
);
    reg [3:0] stage;
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            stage <= 4'd0;
        else
            stage <= {stage[2:0], d};
    assign q = stage[3];
endmodule
