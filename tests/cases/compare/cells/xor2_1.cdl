* xor2_1
* The ports of the leaf cell, for the cell comparison tests.
.SUBCKT xor2_1 A B VGND VNB VPB VPWR X
.ENDS xor2_1
