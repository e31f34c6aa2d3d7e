module one_flop (
    input  wire clk,
    input  wire reset_b,
    input  wire d,
    output reg  q
);
    always @(posedge clk or negedge reset_b)
        if (!reset_b)
            q <= 1'b0;
        else
            q <= d;
endmodule
