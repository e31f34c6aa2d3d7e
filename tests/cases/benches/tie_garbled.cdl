.SUBCKT TIEHI HI VGND VNB VPB VPWR
MN0 n0 n0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 m=2
MP0 HI n0 VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0u L=0.15
.ENDS TIEHI
