* INV_X1 schematic
.SUBCKT INV_X1 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS INV_X1
