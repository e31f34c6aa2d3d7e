.SUBCKT TIEHI HI VGND VNB VPB VPWR
MP0 HI VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 m=2
.ENDS TIEHI
