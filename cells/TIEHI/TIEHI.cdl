* TIEHI schematic: a diode-connected nfet holds the pfet's gate at VGND
* output fingers of 2 x 2.0 um keep HI within 10% of the supply while it sources 100 uA at ss_100C_1v60
.SUBCKT TIEHI HI VGND VNB VPB VPWR
MN0 n0 n0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 m=2
MP0 HI n0 VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 m=2
.ENDS TIEHI
