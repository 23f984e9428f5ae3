* nand2_step test case for the lclayout route: nand2 whose nfets differ in width
.SUBCKT nand2_step A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
Mn_a Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mn_b mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Mp_a Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Mp_b Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS nand2_step
