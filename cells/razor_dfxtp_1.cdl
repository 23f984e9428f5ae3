* razor_dfxtp_1
* Razor register, tiled from five leaf cells. The main flip-flop takes RESTORE ? shadow : D at the
* rising edge of CLK. The shadow latch is gated by the inverse of CLKD, so it is transparent while
* CLKD is low and holds from CLKD's rising edge. ERR is Q xor shadow.
* The leaf cells keep their own sizing; the tile adds only met1 wiring on the kept tracks.
.SUBCKT razor_dfxtp_1 CLK CLKD D RESTORE VGND VNB VPB VPWR ERR Q
*.PININFO CLK:I CLKD:I D:I RESTORE:I VGND:I VNB:I VPB:I VPWR:I ERR:O Q:O
xgate CLKD VGND VNB VPB VPWR shadow_gate inv_1
xshadow D shadow_gate VGND VNB VPB VPWR shadow dlxtp_1
xrestore D shadow RESTORE VGND VNB VPB VPWR restored mux2_1
xmain CLK restored VGND VNB VPB VPWR Q dfxtp_1
xcompare Q shadow VGND VNB VPB VPWR ERR xor2_1
.ENDS razor_dfxtp_1
