* mux2_1
* The ports of the leaf cell, for the cell comparison tests.
.SUBCKT mux2_1 A0 A1 S VGND VNB VPB VPWR X
.ENDS mux2_1
