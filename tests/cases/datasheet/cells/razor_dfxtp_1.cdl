* razor_dfxtp_1
* Razor register as a row of the library's own leaf cells: a shadow latch, open while CLKD is low,
* beside a main flip-flop that stores RESTORE ? shadow : D, and a comparator that gives ERR.
*
* The leaf cells keep their own sizing.
.SUBCKT razor_dfxtp_1 CLK CLKD D RESTORE VGND VNB VPB VPWR ERR Q
*.PININFO CLK:I CLKD:I D:I RESTORE:I VGND:I VNB:I VPB:I VPWR:I ERR:O Q:O
xgate CLKD VGND VNB VPB VPWR shadow_gate inv_1
xshadow D shadow_gate VGND VNB VPB VPWR shadow dlxtp_1
xrestore D shadow RESTORE VGND VNB VPB VPWR restored mux2_1
xmain CLK restored VGND VNB VPB VPWR Q dfxtp_1
xcompare Q shadow VGND VNB VPB VPWR ERR xor2_1
.ENDS razor_dfxtp_1
