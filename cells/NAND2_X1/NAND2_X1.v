`timescale 1ns / 1ps
`celldefine
module NAND2_X1 (Y, A, B, VPWR, VGND, VPB, VNB);
    output Y;
    input A, B;
    inout VPWR, VGND, VPB, VNB;

    assign Y = ~(A & B);
endmodule
`endcelldefine
