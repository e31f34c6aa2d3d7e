// counts enabled clock edges; carry is high on the last count before wrap
module counter (
    input  wire       clk,
    input  wire       reset_b,
    input  wire       en,
    output reg  [7:0] count,
    output wire       carry
);
    always @(posedge clk or negedge reset_b)
        if (!reset_b)
            count <= 8'd0;
        else if (en)
            count <= count + 8'd1;

    assign carry = en & (&count);
endmodule
