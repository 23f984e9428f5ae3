* inv_1
* The ports of the leaf cell, for the cell comparison tests.
.SUBCKT inv_1 A VGND VNB VPB VPWR Y
.ENDS inv_1
