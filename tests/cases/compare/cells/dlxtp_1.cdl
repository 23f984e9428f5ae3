* dlxtp_1
* The ports of the leaf cell, for the cell comparison tests.
.SUBCKT dlxtp_1 D GATE VGND VNB VPB VPWR Q
.ENDS dlxtp_1
