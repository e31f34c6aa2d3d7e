* SYNC2R_X1 schematic: DFFRH_X1's circuit as the first stage and DFFR_X1's as the second, joined at q1
.SUBCKT SYNC2R_X1 CLK D RESET_B VGND VNB VPB VPWR Q
X1 CLK D RESET_B VGND VNB VPB VPWR q1 DFFRH_X1
X2 CLK q1 RESET_B VGND VNB VPB VPWR Q DFFR_X1
.ENDS SYNC2R_X1
