* inv_x, an extracted inverter for the cell comparison tests
.subckt inv_x A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.312 pd=2.92 as=0.312 ps=2.92 w=1.2 l=0.15
C0 A VGND 3e-16
C1 A Y 0.1f
C2 Y VGND 2e-16
C3 VPWR VGND 5e-16
.ends
