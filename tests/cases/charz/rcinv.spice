* rcinv: an ideal inverter with a known input capacitance, output resistance and leakage
.subckt rcinv A VGND VNB VPB VPWR Y
cin A VGND 5f
eout drive 0 VPWR A 1
rout drive Y 10k
rleak VPWR VGND 1g
.ends rcinv
