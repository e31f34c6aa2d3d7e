* INV_X4 schematic: two fingers each side, each twice the X1's width
.SUBCKT INV_X4 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 m=2
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 m=2
.ENDS INV_X4
