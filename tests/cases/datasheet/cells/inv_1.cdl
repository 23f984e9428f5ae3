* inv_1
* Inverter.
* Sizing: the pfet is 1.20 um and the nfet 0.65 um.
.SUBCKT inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
Mpull_down Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mpull_up Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
.ENDS inv_1
