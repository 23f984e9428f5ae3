* dfxtp_1: written by signoff extract from the layout of commit 7769d7b, a test case of the sequential characterisation
.subckt dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 master_keep_n clk_p master_n VNB sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.0651 ps=0.73 w=0.42 l=0.15
X1 VGND master master_keep_n VNB sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.1617 ps=1.19 w=0.42 l=0.15
X2 slave clk_p master VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X3 master master_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2464 pd=1.41 as=0.2464 ps=1.41 w=0.64 l=0.15
X4 slave_keep_p clk_p slave VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.0992 ps=0.95 w=0.64 l=0.15
X5 master_keep_p clk_n master_n VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.0992 ps=0.95 w=0.64 l=0.15
X6 VPWR slave_n Q VPB sky130_fd_pr__pfet_01v8 ad=0.186 pd=1.51 as=0.36 ps=3 w=1.2 l=0.15
X7 VGND slave_n slave_keep_n VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1617 ps=1.19 w=0.42 l=0.15
X8 slave_keep_n clk_n slave VNB sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.0651 ps=0.73 w=0.42 l=0.15
X9 VGND clk_n clk_p VNB sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.126 ps=1.44 w=0.42 l=0.15
X10 d_n D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1617 ps=1.19 w=0.42 l=0.15
X11 clk_n CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.10075 ps=0.96 w=0.65 l=0.15
X12 VPWR slave_n slave_keep_p VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.0992 ps=0.95 w=0.64 l=0.15
X13 VPWR master master_keep_p VPB sky130_fd_pr__pfet_01v8 ad=0.2464 pd=1.41 as=0.0992 ps=0.95 w=0.64 l=0.15
X14 d_n D VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2464 pd=1.41 as=0.2464 ps=1.41 w=0.64 l=0.15
X15 clk_n CLK VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.36 pd=3 as=0.186 ps=1.51 w=1.2 l=0.15
X16 slave_n slave VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.192 pd=1.88 as=0.0992 ps=0.95 w=0.64 l=0.15
X17 slave clk_n master VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.2464 ps=1.41 w=0.64 l=0.15
X18 slave_n slave VGND VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
X19 master_n clk_p d_n VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.2464 ps=1.41 w=0.64 l=0.15
X20 VGND slave_n Q VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.195 ps=1.9 w=0.65 l=0.15
X21 VPWR clk_n clk_p VPB sky130_fd_pr__pfet_01v8 ad=0.2464 pd=1.41 as=0.192 ps=1.88 w=0.64 l=0.15
X22 master_n clk_n d_n VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X23 master master_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1617 ps=1.19 w=0.42 l=0.15
Cw0 CLK Q 3.441e-17
Cw1 CLK VGND 1.58e-17
Cw2 CLK VNB 1.4613e-16
Cw3 CLK VPB 7.151e-17
Cw4 CLK VPWR 2.069e-17
Cw5 CLK clk_n 6.553e-17
Cw6 CLK slave 2.32e-18
Cw7 CLK slave_n 1.0523e-16
Cw8 D VGND 1.182e-17
Cw9 D VNB 1.8307e-16
Cw10 D VPB 1.3955e-16
Cw11 D VPWR 1.447e-17
Cw12 D clk_n 1.0037e-16
Cw13 D clk_p 1.0148e-16
Cw14 D d_n 8.799e-17
Cw15 Q VGND 2.055e-17
Cw16 Q VNB 2.495e-17
Cw17 Q VPB 1.63e-17
Cw18 Q VPWR 2.523e-17
Cw19 Q clk_n 6.188e-17
Cw20 Q slave 1.1403e-16
Cw21 Q slave_n 7.95e-17
Cw22 VGND VNB 1.0998e-15
Cw23 VGND VPB 1.46e-17
Cw24 VGND VPWR 2.15e-17
Cw25 VGND clk_n 6.0191e-16
Cw26 VGND clk_p 7.785e-17
Cw27 VGND d_n 4.37e-17
Cw28 VGND master 7.716e-17
Cw29 VGND master_keep_n 1.032e-17
Cw30 VGND master_n 1.0847e-16
Cw31 VGND slave 7.172e-17
Cw32 VGND slave_keep_n 1.289e-17
Cw33 VGND slave_n 1.1494e-16
Cw34 VNB VPB 2.60959e-15
Cw35 VNB VPWR 8.1708e-16
Cw36 VNB clk_n 8.3686e-16
Cw37 VNB clk_p 4.2665e-16
Cw38 VNB d_n 4.139e-17
Cw39 VNB master 2.203e-16
Cw40 VNB master_n 2.1071e-16
Cw41 VNB slave 2.6883e-16
Cw42 VNB slave_n 4.5186e-16
Cw43 VPB VPWR 4.0868e-16
Cw44 VPB clk_n 3.7692e-16
Cw45 VPB clk_p 4.5802e-16
Cw46 VPB d_n 3.309e-17
Cw47 VPB master 1.4008e-16
Cw48 VPB master_n 1.9017e-16
Cw49 VPB slave 2.2096e-16
Cw50 VPB slave_n 1.8864e-16
Cw51 VPWR clk_n 1.0015e-16
Cw52 VPWR clk_p 2.5809e-16
Cw53 VPWR d_n 4.712e-17
Cw54 VPWR master 6.65e-17
Cw55 VPWR master_keep_p 1.069e-17
Cw56 VPWR master_n 5.157e-17
Cw57 VPWR slave 1.7389e-16
Cw58 VPWR slave_keep_p 9.66e-18
Cw59 VPWR slave_n 6.233e-17
Cw60 clk_n clk_p 6.3353e-16
Cw61 clk_n d_n 6.921e-17
Cw62 clk_n master 1.8891e-16
Cw63 clk_n master_keep_n 3.67e-18
Cw64 clk_n master_n 1.5014e-16
Cw65 clk_n slave 2.5686e-16
Cw66 clk_n slave_keep_n 6.06e-18
Cw67 clk_n slave_n 9.915e-17
Cw68 clk_p d_n 1.254e-16
Cw69 clk_p master 1.1092e-16
Cw70 clk_p master_keep_p 3.04e-18
Cw71 clk_p master_n 2.066e-16
Cw72 clk_p slave 4.821e-17
Cw73 clk_p slave_n 8.737e-17
Cw74 d_n master_n 5.752e-17
Cw75 master master_keep_p 1.21e-18
Cw76 master master_n 2.9567e-16
Cw77 master slave 4.484e-17
Cw78 master slave_n 1.111e-17
Cw79 master_keep_n master_n 1.728e-17
Cw80 master_keep_p master_n 4.31e-18
Cw81 slave slave_keep_n 1.335e-17
Cw82 slave slave_keep_p 8.03e-18
Cw83 slave slave_n 5.2119e-16
Cw84 slave_keep_p slave_n 1.66e-18
.ends dfxtp_1
