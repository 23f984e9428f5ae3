* dfxtp_1
* Flip-flop, rising edge.
* Sizing: every device takes nfet 0.42 and pfet 0.64 um.
.SUBCKT dfxtp_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O
Mclk_n_dn clk_n CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mclk_n_up clk_n CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mout_dn Q slave_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mout_up Q slave_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ENDS dfxtp_1
