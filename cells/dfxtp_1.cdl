* dfxtp_1
* Flip-flop, rising edge. A master latch, transparent while CLK is low, and a slave latch,
* transparent while CLK is high, each a transmission gate into an inverter with a clocked inverter
* as its keeper. D enters through an inverter, so no storage node is exposed at the pin. CLK sees
* one inverter, and a second inverter gives both clock phases from it.
* Sizing: the first clock inverter and the output inverter are inv_1's stage (nfet 0.65, pfet
* 1.20 um), so CLK loads like the GATE pin of dlxtp_1 and Q drives like inv_1. clk_n carries the
* largest load of the cell (the second clock inverter and four clocked gates), which the wider
* first inverter drives. Every other device takes nfet 0.42 and pfet 0.64 um, so the two groups
* meet only at a diffusion break and no width step widens the cell. The split clocked columns
* keep their n devices at 0.42 um, within the limit beside a split column.
.SUBCKT dfxtp_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O
Mclk_n_dn clk_n CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mclk_n_up clk_n CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
Mclk_p_dn clk_p clk_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mclk_p_up clk_p clk_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Md_n_dn d_n D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Md_n_up d_n D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mmaster_pass_dn master_n clk_n d_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mmaster_pass_up master_n clk_p d_n VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mmaster_dn master master_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mmaster_up master master_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mmaster_keep_dn master_keep_n master VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mmaster_keep_dn_clk master_n clk_p master_keep_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mmaster_keep_up master_keep_p master VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mmaster_keep_up_clk master_n clk_n master_keep_p VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mslave_pass_dn slave clk_p master VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mslave_pass_up slave clk_n master VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mslave_dn slave_n slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mslave_up slave_n slave VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mslave_keep_dn slave_keep_n slave_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mslave_keep_dn_clk slave clk_n slave_keep_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Mslave_keep_up slave_keep_p slave_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mslave_keep_up_clk slave clk_p slave_keep_p VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mout_dn Q slave_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mout_up Q slave_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
.ENDS dfxtp_1
