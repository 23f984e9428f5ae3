* dfxtp_1
* The ports of the leaf cell, for the cell comparison tests.
.SUBCKT dfxtp_1 CLK D VGND VNB VPB VPWR Q
.ENDS dfxtp_1
