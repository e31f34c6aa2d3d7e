* TIELO schematic: a diode-connected pfet holds the nfet's gate at VPWR
* output fingers of 2 x 0.65 um keep LO within 10% of the supply while it sinks 100 uA at ss_100C_1v60
.SUBCKT TIELO LO VGND VNB VPB VPWR
MP0 n0 n0 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 m=2
MN0 LO n0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 m=2
.ENDS TIELO
