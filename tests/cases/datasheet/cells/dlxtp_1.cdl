* dlxtp_1
* Latch, transparent while GATE is high.
* Sizing: every device takes nfet 0.42 and pfet 0.64 um.
.SUBCKT dlxtp_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O
Mgate_n_dn gate_n GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mgate_n_up gate_n GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mout_dn Q store_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mout_up Q store_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ENDS dlxtp_1
