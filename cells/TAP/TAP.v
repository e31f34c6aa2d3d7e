`timescale 1ns / 1ps
`celldefine
module TAP (VPWR, VGND);
    inout VPWR, VGND;
endmodule
`endcelldefine
