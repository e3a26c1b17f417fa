// Four-bit counter with an active-low asynchronous reset.
module counter (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       enable,
    output reg  [3:0] count
);
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= 4'd0;
        else if (enable)
            count <= count + 4'd1;
endmodule
