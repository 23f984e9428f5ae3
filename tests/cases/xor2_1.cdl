* xor2_1 test case for the lclayout route: nor2 into aoi21
.SUBCKT xor2_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
Mnor_a nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mnor_b nor B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mnor_pa nor_mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Mnor_pb nor B nor_mid VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Mand_a X A and_mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mand_b and_mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mor_n X nor VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mor_pa or_mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Mor_pb or_mid B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Mor_pn X nor or_mid VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS xor2_1
