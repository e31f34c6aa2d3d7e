// counts each clock edge that follows by three edges one at which en was high;
// carry is high on the last count before wrap while the count moves, held
// takes the count on the falling edge, and id is the block's code
module counter (
    input  wire       clk,
    input  wire       reset_b,
    input  wire       en,
    output reg  [7:0] count,
    output wire       carry,
    output reg  [7:0] held,
    output wire [1:0] id
);
    // en comes from another clock, so it passes a SYNC2R_X1 and then a
    // DFFRH_X1, as the tile's EN passes its synchroniser and a register
    wire en_s, en_q;
    SYNC2R_X1 en_sync (.CLK(clk), .D(en), .RESET_B(reset_b), .Q(en_s));
    DFFRH_X1 en_reg (.CLK(clk), .D(en_s), .RESET_B(reset_b), .Q(en_q));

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
