* xor2_1
* Exclusive OR as a nor2 into an and-or-invert.
* Sizing: every nfet is 0.65 um and every pfet 1.20 um, so no width step widens the cell.
.SUBCKT xor2_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
Mnor_a nor_ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mnor_b nor_ab B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mnor_pa nor_mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
Mnor_pb nor_ab B nor_mid VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
Mand_a X A and_mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mand_b and_mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mor_n X nor_ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mor_pa or_mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
Mor_pb or_mid B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
Mor_pn X nor_ab or_mid VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
.ENDS xor2_1
