* BUF_X8 schematic: one finger drives the inner node, four drive X
.SUBCKT BUF_X8 A VGND VNB VPB VPWR X
MN0 xb A VGND VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15
MP0 xb A VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
MN1 X xb VGND VNB sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 m=4
MP1 X xb VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 m=4
.ENDS BUF_X8
