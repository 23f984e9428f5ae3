* dlxtp_1: written by signoff extract from the layout of commit 7769d7b, a test case of the sequential characterisation
.subckt dlxtp_1 D GATE VGND VNB VPB VPWR Q
X0 in_n gate_p store_n VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X1 gate_p gate_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
X2 VGND GATE gate_n VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.195 ps=1.9 w=0.65 l=0.15
X3 VPWR D in_p VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.2464 ps=1.41 w=0.64 l=0.15
X4 keep_p store VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.0992 ps=0.95 w=0.64 l=0.15
X5 VPWR GATE gate_n VPB sky130_fd_pr__pfet_01v8 ad=0.186 pd=1.51 as=0.36 ps=3 w=1.2 l=0.15
X6 Q store_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.10075 ps=0.96 w=0.65 l=0.15
X7 VGND store_n store VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.126 ps=1.44 w=0.42 l=0.15
X8 VGND D in_n VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X9 gate_p gate_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.192 pd=1.88 as=0.0992 ps=0.95 w=0.64 l=0.15
X10 store_n gate_p keep_p VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.0992 ps=0.95 w=0.64 l=0.15
X11 in_p gate_n store_n VPB sky130_fd_pr__pfet_01v8 ad=0.2464 pd=1.41 as=0.0992 ps=0.95 w=0.64 l=0.15
X12 Q store_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.36 pd=3 as=0.186 ps=1.51 w=1.2 l=0.15
X13 keep_n store VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.0651 ps=0.73 w=0.42 l=0.15
X14 VPWR store_n store VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.192 ps=1.88 w=0.64 l=0.15
X15 store_n gate_n keep_n VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1617 ps=1.19 w=0.42 l=0.15
Cw0 D VGND 1.233e-17
Cw1 D VNB 1.1998e-16
Cw2 D VPB 1.0916e-16
Cw3 D VPWR 1.694e-17
Cw4 D gate_n 1.9413e-16
Cw5 D gate_p 1.0664e-16
Cw6 D store_n 3.591e-17
Cw7 GATE Q 2.218e-17
Cw8 GATE VGND 2.129e-17
Cw9 GATE VNB 1.2685e-16
Cw10 GATE VPB 6.139e-17
Cw11 GATE VPWR 1.847e-17
Cw12 GATE gate_n 8.758e-17
Cw13 GATE gate_p 3.09e-18
Cw14 GATE store_n 1.2882e-16
Cw15 Q VGND 3.155e-17
Cw16 Q VNB 1.2924e-16
Cw17 Q VPB 3.228e-17
Cw18 Q VPWR 3.539e-17
Cw19 Q gate_n 2.498e-17
Cw20 Q gate_p 8.98e-18
Cw21 Q store_n 7.301e-17
Cw22 VGND VNB 7.5954e-16
Cw23 VGND VPB 1.765e-17
Cw24 VGND VPWR 2.585e-17
Cw25 VGND gate_n 3.4647e-16
Cw26 VGND gate_p 7.502e-17
Cw27 VGND in_n 7.09e-18
Cw28 VGND keep_n 1.513e-17
Cw29 VGND store 6.503e-17
Cw30 VGND store_n 1.3525e-16
Cw31 VNB VPB 1.73246e-15
Cw32 VNB VPWR 5.6202e-16
Cw33 VNB gate_n 5.038e-16
Cw34 VNB gate_p 1.6352e-16
Cw35 VNB store 2.9323e-16
Cw36 VNB store_n 4.9826e-16
Cw37 VPB VPWR 2.7252e-16
Cw38 VPB gate_n 2.5276e-16
Cw39 VPB gate_p 1.9158e-16
Cw40 VPB store 1.524e-16
Cw41 VPB store_n 3.1101e-16
Cw42 VPWR gate_n 5.094e-17
Cw43 VPWR gate_p 2.1564e-16
Cw44 VPWR in_p 2.379e-17
Cw45 VPWR keep_p 8.88e-18
Cw46 VPWR store 5.33e-17
Cw47 VPWR store_n 1.4044e-16
Cw48 gate_n gate_p 3.3762e-16
Cw49 gate_n in_n 4.08e-18
Cw50 gate_n keep_n 1.385e-17
Cw51 gate_n store 6.299e-17
Cw52 gate_n store_n 3.3564e-16
Cw53 gate_p in_n 3.62e-18
Cw54 gate_p in_p 1.798e-17
Cw55 gate_p keep_p 9.36e-18
Cw56 gate_p store 1.1851e-16
Cw57 gate_p store_n 3.4525e-16
Cw58 in_n store_n 2.71e-18
Cw59 in_p store_n 7.63e-18
Cw60 keep_n store_n 5.9e-18
Cw61 keep_p store_n 1.2e-18
Cw62 store store_n 2.6233e-16
.ends dlxtp_1
