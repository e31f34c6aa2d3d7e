* NOR2_X1 schematic
.SUBCKT NOR2_X1 A B VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP0 p0 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP1 Y B p0 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS NOR2_X1
