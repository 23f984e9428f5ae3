* mux2_1
* Two-input multiplexer: two clocked inverters write mid, the one of A0 enabled while S is low and
* the one of A1 while S is high, and an output inverter gives X. A local inverter makes sel_n. The
* select devices sit at the rails and the data devices at mid, so both data gates are shared by the
* n and p rows and only the select gates are staggered.
* Sizing: the output inverter is inv_1's stage (nfet 0.65, pfet 1.20 um), so X drives like inv_1.
* The data devices and every nfet of the select logic take nfet 0.42 and pfet 0.64 um, the sizes of
* the latch's stacks, so A0 and A1 load like a small gate. The select pfets and the pfet of the
* select inverter are 1.20 um, so that each width step falls two columns from the narrower gate
* and both pull-up stacks are alike.
.SUBCKT mux2_1 A0 A1 S VGND VNB VPB VPWR X
*.PININFO A0:I A1:I S:I VGND:I VNB:I VPB:I VPWR:I X:O
Msel_n_dn sel_n S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Msel_n_up sel_n S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
Ma0_dn_sel a0_n sel_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Ma0_dn mid A0 a0_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Ma0_up_sel a0_p S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
Ma0_up mid A0 a0_p VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Ma1_dn_sel a1_n S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Ma1_dn mid A1 a1_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Ma1_up_sel a1_p sel_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
Ma1_up mid A1 a1_p VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
Mout_dn X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Mout_up X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
.ENDS mux2_1
