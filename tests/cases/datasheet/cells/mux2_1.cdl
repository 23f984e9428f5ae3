* mux2_1
* Two-input multiplexer.
* Sizing: every device takes nfet 0.42 and pfet 0.64 um.
.SUBCKT mux2_1 A0 A1 S VGND VNB VPB VPWR X
*.PININFO A0:I A1:I S:I VGND:I VNB:I VPB:I VPWR:I X:O
Ms_n_dn s_n S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Ms_n_up s_n S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mout_dn X mux_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mout_up X mux_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ENDS mux2_1
