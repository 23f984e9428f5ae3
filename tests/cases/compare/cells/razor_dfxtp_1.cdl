* razor_dfxtp_1
* A case schematic of the cell comparison tests: the Razor register as a row of the library's own
* leaf cells. The shadow latch is open while CLKD is low, the main flip-flop stores RESTORE ? shadow : D
* at the rising edge of CLK, and ERR is Q xor shadow.
.SUBCKT razor_dfxtp_1 CLK CLKD D RESTORE VGND VNB VPB VPWR ERR Q
*.PININFO CLK:I CLKD:I D:I RESTORE:I VGND:I VNB:I VPB:I VPWR:I ERR:O Q:O
xgate CLKD VGND VNB VPB VPWR shadow_gate inv_1
xshadow D shadow_gate VGND VNB VPB VPWR shadow dlxtp_1
xrestore D shadow RESTORE VGND VNB VPB VPWR restored mux2_1
xmain CLK restored VGND VNB VPB VPWR Q dfxtp_1
xcompare Q shadow VGND VNB VPB VPWR ERR xor2_1
.ENDS razor_dfxtp_1
