* DFFRH_X1 schematic: DFFR_X1's with each latch's forward and feedback fets 1.5 times as wide (reports/dffrh_sizing.md)
.SUBCKT DFFRH_X1 CLK D RESET_B VGND VNB VPB VPWR Q
* clock inverters
MN0 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 cn CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN1 cp cn VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 cp cn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
* master input, a clocked inverter open while CLK is low, its clock
* devices on the rails so that D lines up with m2 and RESET_B in the layout
MN2 m1 D n0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN3 n0 cn VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP2 m1 D p0 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP3 p0 cp VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* master forward inverter
MN4 m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.63 L=0.15
MP4 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.96 L=0.15
* master feedback, a clocked NAND of m2 and RESET_B closed while CLK is high
MN5 m1 cp n1 VNB sky130_fd_pr__nfet_01v8 W=0.63 L=0.15
MN6 n1 m2 n2 VNB sky130_fd_pr__nfet_01v8 W=0.63 L=0.15
MN7 n2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.63 L=0.15
MP5 m1 cn p1 VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MP6 p1 m2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MP7 p1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
* slave transmission gate, open while CLK is high
MN8 s1 cp m2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP8 s1 cn m2 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* slave NAND of s1 and RESET_B
MN9 s2 s1 n3 VNB sky130_fd_pr__nfet_01v8 W=0.63 L=0.15
MN10 n3 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.63 L=0.15
MP9 s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MP10 s2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
* slave feedback, a clocked inverter closed while CLK is low
MN11 s1 cn n4 VNB sky130_fd_pr__nfet_01v8 W=0.63 L=0.15
MN12 n4 s2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.63 L=0.15
MP11 s1 cp p4 VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
MP12 p4 s2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.63 L=0.15
* output inverter
MN13 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP13 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ENDS DFFRH_X1
