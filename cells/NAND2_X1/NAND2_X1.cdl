* NAND2_X1 schematic
.SUBCKT NAND2_X1 A B VGND VNB VPB VPWR Y
MN0 n0 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN1 Y B n0 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS NAND2_X1
