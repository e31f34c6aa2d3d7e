// counts each clock edge that follows one at which en was high; carry is high
// on the last count before wrap while the count moves, held takes the count
// on the falling edge, and id is the block's code
module counter (
    input  wire       clk,
    input  wire       reset_b,
    input  wire       en,
    output reg  [7:0] count,
    output wire       carry,
    output reg  [7:0] held,
    output wire [1:0] id
);
    // en is registered in a DFFRH_X1, the flop with the shorter
    // metastability time constant, as an input from another clock would be
    wire en_q;
    DFFRH_X1 en_reg (.CLK(clk), .D(en), .RESET_B(reset_b), .Q(en_q));

    always @(posedge clk or negedge reset_b)
        if (!reset_b)
            count <= 8'd0;
        else if (en_q)
            count <= count + 8'd1;

    // one inverter for the falling-edge flops, which the clock tree sizes
    wire clk_n = ~clk;

    always @(posedge clk_n or negedge reset_b)
        if (!reset_b)
            held <= 8'd0;
        else
            held <= count;

    assign carry = en_q & (&count);
    assign id = 2'b10;
endmodule
