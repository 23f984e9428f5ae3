* dlxtp_1
* Latch, transparent while GATE is high. A local clock pair gives gate_n and gate_p, so that GATE
* sees one inverter and both phases of the clocked inverters come from it. The input clocked
* inverter writes store_n, which the clocked keeper holds while GATE is low.
* Sizing: the first clock inverter and the output inverter are inv_1's stage (nfet 0.65, pfet
* 1.20 um), so GATE loads like inv_1's input and Q drives like inv_1. The second clock inverter,
* the stacks and the keeper take nfet 0.42 and pfet 0.64 um. Each group shares one diffusion
* width, so no width step widens the cell.
.SUBCKT dlxtp_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O
Mgate_n_dn gate_n GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mgate_n_up gate_n GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
Mgate_p_dn gate_p gate_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mgate_p_up gate_p gate_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Min_dn in_n D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Min_dn_clk store_n gate_p in_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Min_up in_p D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Min_up_clk store_n gate_n in_p VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mstore_dn store store_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mstore_up store store_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mkeep_dn keep_n store VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mkeep_dn_clk store_n gate_n keep_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mkeep_up keep_p store VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mkeep_up_clk store_n gate_p keep_p VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mout_dn Q store_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mout_up Q store_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
.ENDS dlxtp_1
