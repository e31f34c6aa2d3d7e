`timescale 1ns / 1ps
`celldefine
module INV_X1 (Y, A, VPWR, VGND, VPB, VNB);
    output Y;
    input A;
    inout VPWR, VGND, VPB, VNB;

    assign Y = ~A;
endmodule
`endcelldefine
