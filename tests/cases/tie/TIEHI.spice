* TIEHI, extracted by Magic through signoff extract, kept as a test netlist
.subckt TIEHI HI VGND VNB VPB VPWR
X0 HI n0 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.27 pd=2.27 as=0.52 ps=4.52 w=2 l=0.15
X1 VGND n0 n0 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 n0 n0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X3 VPWR n0 HI VPB sky130_fd_pr__pfet_01v8 ad=0.52 pd=4.52 as=0.27 ps=2.27 w=2 l=0.15
Cw0 HI VGND 1.29e-18
Cw1 HI VNB 1.01e-18
Cw2 HI VPB 1.191e-17
Cw3 HI VPWR 2.9814e-16
Cw4 HI n0 4.317e-17
Cw5 VGND VNB 3.1294e-16
Cw6 VGND VPB 6.55e-18
Cw7 VGND VPWR 2.318e-17
Cw8 VGND n0 1.5077e-16
Cw9 VNB VPB 6.1459e-16
Cw10 VNB VPWR 3.2871e-16
Cw11 VNB n0 4.8282e-16
Cw12 VPB VPWR 1.0134e-16
Cw13 VPB n0 7.099e-17
Cw14 VPWR n0 6.5e-17
.ends TIEHI
