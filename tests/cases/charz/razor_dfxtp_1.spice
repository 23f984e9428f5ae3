* razor_dfxtp_1: written by `signoff extract signoff/cells.toml razor_dfxtp_1` at commit 5be34f8 plus the working tree of 2026-12-20, a test case of the Razor register's second simulation
* razor_dfxtp_1, extracted by Magic
.subckt razor_dfxtp_1 CLK CLKD D RESTORE VGND VNB VPB VPWR ERR Q
X0 xshadow_gate_n shadow_gate VGND VNB sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.10075 ps=0.96 w=0.65 l=0.15
X1 xshadow_store_n xshadow_gate_p xshadow_in_n VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X2 VGND xmain_master xmain_master_keep_n VNB sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.1617 ps=1.19 w=0.42 l=0.15
X3 xmain_slave xmain_clk_p xmain_master VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X4 VGND xmain_slave_n Q VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.195 ps=1.9 w=0.65 l=0.15
X5 xmain_slave_keep_p xmain_clk_p xmain_slave VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.0992 ps=0.95 w=0.64 l=0.15
X6 ERR xcompare_nor_ab xcompare_or_mid VPB sky130_fd_pr__pfet_01v8 ad=0.36 pd=3 as=0.186 ps=1.51 w=1.2 l=0.15
X7 xmain_master xmain_master_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2464 pd=1.41 as=0.2464 ps=1.41 w=0.64 l=0.15
X8 xshadow_in_p D VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2464 pd=1.41 as=0.0992 ps=0.95 w=0.64 l=0.15
X9 xshadow_keep_p xshadow_gate_p xshadow_store_n VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.0992 ps=0.95 w=0.64 l=0.15
X10 xmain_master_n xmain_clk_p xmain_d_n VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.2464 ps=1.41 w=0.64 l=0.15
X11 restored xrestore_mid VGND VNB sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.1962 ps=1.42 w=0.65 l=0.15
X12 VGND RESTORE xrestore_a1_n VNB sky130_fd_pr__nfet_01v8 ad=0.1962 pd=1.42 as=0.0651 ps=0.73 w=0.42 l=0.15
X13 VGND xmain_clk_n xmain_clk_p VNB sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.126 ps=1.44 w=0.42 l=0.15
X14 VPWR xmain_clk_n xmain_clk_p VPB sky130_fd_pr__pfet_01v8 ad=0.2464 pd=1.41 as=0.192 ps=1.88 w=0.64 l=0.15
X15 xmain_d_n restored VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1617 ps=1.19 w=0.42 l=0.15
X16 restored xrestore_mid VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.36 pd=3 as=0.186 ps=1.51 w=1.2 l=0.15
X17 xcompare_nor_mid Q VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.186 pd=1.51 as=0.36 ps=3 w=1.2 l=0.15
X18 xmain_master_n xmain_clk_n xmain_d_n VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X19 VPWR xmain_slave_n Q VPB sky130_fd_pr__pfet_01v8 ad=0.186 pd=1.51 as=0.36 ps=3 w=1.2 l=0.15
X20 xrestore_mid D xrestore_a0_p VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.3304 ps=1.97 w=0.64 l=0.15
X21 VGND shadow xcompare_nor_ab VNB sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.10075 ps=0.96 w=0.65 l=0.15
X22 xcompare_and_mid shadow VGND VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.195 ps=1.9 w=0.65 l=0.15
X23 VGND xcompare_nor_ab ERR VNB sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.10075 ps=0.96 w=0.65 l=0.15
X24 VPWR RESTORE xrestore_sel_n VPB sky130_fd_pr__pfet_01v8 ad=0.186 pd=1.51 as=0.36 ps=3 w=1.2 l=0.15
X25 VGND xshadow_store xshadow_keep_n VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1617 ps=1.19 w=0.42 l=0.15
X26 xmain_clk_n CLK VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.36 pd=3 as=0.186 ps=1.51 w=1.2 l=0.15
X27 VPWR xmain_slave_n xmain_slave_keep_p VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.0992 ps=0.95 w=0.64 l=0.15
X28 xshadow_keep_n xshadow_gate_n xshadow_store_n VNB sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.0651 ps=0.73 w=0.42 l=0.15
X29 shadow_gate CLKD VGND VNB sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.195 ps=1.9 w=0.65 l=0.15
X30 xrestore_a1_n shadow xrestore_mid VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X31 VGND xshadow_gate_n xshadow_gate_p VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.126 ps=1.44 w=0.42 l=0.15
X32 VPWR xshadow_store xshadow_keep_p VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.0992 ps=0.95 w=0.64 l=0.15
X33 xmain_master_keep_p xmain_clk_n xmain_master_n VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.0992 ps=0.95 w=0.64 l=0.15
X34 VPWR shadow xcompare_or_mid VPB sky130_fd_pr__pfet_01v8 ad=0.186 pd=1.51 as=0.36 ps=3 w=1.2 l=0.15
X35 VGND xmain_slave_n xmain_slave_keep_n VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1617 ps=1.19 w=0.42 l=0.15
X36 xmain_master xmain_master_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1617 ps=1.19 w=0.42 l=0.15
X37 xmain_slave_keep_n xmain_clk_n xmain_slave VNB sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.0651 ps=0.73 w=0.42 l=0.15
X38 xmain_slave_n xmain_slave VGND VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
X39 VPWR xmain_master xmain_master_keep_p VPB sky130_fd_pr__pfet_01v8 ad=0.2464 pd=1.41 as=0.0992 ps=0.95 w=0.64 l=0.15
X40 VPWR xshadow_store_n shadow VPB sky130_fd_pr__pfet_01v8 ad=0.186 pd=1.51 as=0.36 ps=3 w=1.2 l=0.15
X41 xcompare_nor_ab shadow xcompare_nor_mid VPB sky130_fd_pr__pfet_01v8 ad=0.36 pd=3 as=0.186 ps=1.51 w=1.2 l=0.15
X42 xmain_d_n restored VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2464 pd=1.41 as=0.2464 ps=1.41 w=0.64 l=0.15
X43 xrestore_a1_p shadow xrestore_mid VPB sky130_fd_pr__pfet_01v8 ad=0.3304 pd=1.97 as=0.0992 ps=0.95 w=0.64 l=0.15
X44 xrestore_a0_p RESTORE VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3304 pd=1.97 as=0.186 ps=1.51 w=1.2 l=0.15
X45 xmain_slave_n xmain_slave VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.192 pd=1.88 as=0.0992 ps=0.95 w=0.64 l=0.15
X46 xmain_master_keep_n xmain_clk_p xmain_master_n VNB sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.0651 ps=0.73 w=0.42 l=0.15
X47 xmain_slave xmain_clk_n xmain_master VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.2464 ps=1.41 w=0.64 l=0.15
X48 xshadow_store xshadow_store_n VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.192 pd=1.88 as=0.0992 ps=0.95 w=0.64 l=0.15
X49 xcompare_or_mid Q VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.186 pd=1.51 as=0.186 ps=1.51 w=1.2 l=0.15
X50 xmain_clk_n CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.10075 ps=0.96 w=0.65 l=0.15
X51 xcompare_nor_ab Q VGND VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.195 ps=1.9 w=0.65 l=0.15
X52 ERR Q xcompare_and_mid VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.10075 ps=0.96 w=0.65 l=0.15
X53 xshadow_gate_n shadow_gate VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.36 pd=3 as=0.186 ps=1.51 w=1.2 l=0.15
X54 VPWR xshadow_gate_n xshadow_gate_p VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.192 ps=1.88 w=0.64 l=0.15
X55 xshadow_store_n xshadow_gate_n xshadow_in_p VPB sky130_fd_pr__pfet_01v8 ad=0.0992 pd=0.95 as=0.2464 ps=1.41 w=0.64 l=0.15
X56 xshadow_store xshadow_store_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
X57 shadow_gate CLKD VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.36 pd=3 as=0.36 ps=3 w=1.2 l=0.15
X58 VGND RESTORE xrestore_sel_n VNB sky130_fd_pr__nfet_01v8 ad=0.1617 pd=1.19 as=0.126 ps=1.44 w=0.42 l=0.15
X59 xrestore_a0_n xrestore_sel_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.1617 ps=1.19 w=0.42 l=0.15
X60 VGND xshadow_store_n shadow VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.195 ps=1.9 w=0.65 l=0.15
X61 VPWR xrestore_sel_n xrestore_a1_p VPB sky130_fd_pr__pfet_01v8 ad=0.186 pd=1.51 as=0.3304 ps=1.97 w=1.2 l=0.15
X62 xshadow_in_n D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X63 xrestore_mid D xrestore_a0_n VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
Cw0 CLK Q 7.719e-17
Cw1 CLK VGND 1.672e-17
Cw2 CLK VNB 1.1788e-16
Cw3 CLK VPB 7.427e-17
Cw4 CLK VPWR 2.041e-17
Cw5 CLK shadow 1.814e-17
Cw6 CLK xmain_clk_n 6.313e-17
Cw7 CLK xmain_slave 2.32e-18
Cw8 CLK xmain_slave_n 1.0523e-16
Cw9 CLKD VGND 2.223e-17
Cw10 CLKD VNB 2.0447e-16
Cw11 CLKD VPB 7.385e-17
Cw12 CLKD VPWR 2.09e-17
Cw13 CLKD shadow 4.68e-18
Cw14 CLKD shadow_gate 5.713e-17
Cw15 CLKD xshadow_store_n 2.522e-17
Cw16 D RESTORE 1.3181e-16
Cw17 D VGND 5.386e-17
Cw18 D VNB 2.9236e-16
Cw19 D VPB 2.2969e-16
Cw20 D VPWR 2.942e-17
Cw21 D restored 4.66e-18
Cw22 D shadow 7.4168e-16
Cw23 D shadow_gate 5.66e-18
Cw24 D xrestore_mid 1.117e-17
Cw25 D xrestore_sel_n 1.7481e-16
Cw26 D xshadow_gate_n 2.2777e-16
Cw27 D xshadow_gate_p 1.2148e-16
Cw28 D xshadow_store 3.986e-17
Cw29 D xshadow_store_n 1.5115e-16
Cw30 ERR Q 4.065e-17
Cw31 ERR VGND 8.382e-17
Cw32 ERR VNB 1.4595e-16
Cw33 ERR VPB 2.943e-17
Cw34 ERR VPWR 3.321e-17
Cw35 ERR shadow 8.17e-18
Cw36 ERR xcompare_and_mid 4.13e-18
Cw37 ERR xcompare_nor_ab 8.245e-17
Cw38 ERR xcompare_or_mid 1.296e-17
Cw39 ERR xmain_clk_n 2.99e-18
Cw40 ERR xmain_slave 2.62e-18
Cw41 Q VGND 1.485e-16
Cw42 Q VNB 3.0573e-16
Cw43 Q VPB 2.237e-16
Cw44 Q VPWR 1.4887e-16
Cw45 Q restored 1.52e-18
Cw46 Q shadow 8.3161e-16
Cw47 Q xcompare_and_mid 1.91e-18
Cw48 Q xcompare_nor_ab 3.0099e-16
Cw49 Q xcompare_nor_mid 6.59e-18
Cw50 Q xcompare_or_mid 9.43e-17
Cw51 Q xmain_clk_n 1.5301e-16
Cw52 Q xmain_slave 1.239e-16
Cw53 Q xmain_slave_n 8.461e-17
Cw54 RESTORE VGND 1.1048e-16
Cw55 RESTORE VNB 3.3169e-16
Cw56 RESTORE VPB 1.2628e-16
Cw57 RESTORE VPWR 3.425e-17
Cw58 RESTORE restored 1.09e-18
Cw59 RESTORE shadow 1.1643e-16
Cw60 RESTORE xmain_clk_n 7.68e-18
Cw61 RESTORE xrestore_a0_n 2.1e-18
Cw62 RESTORE xrestore_mid 1.1189e-16
Cw63 RESTORE xrestore_sel_n 1.856e-16
Cw64 RESTORE xshadow_store 3.93e-18
Cw65 RESTORE xshadow_store_n 4.929e-17
Cw66 VGND VNB 3.02022e-15
Cw67 VGND VPB 4.339e-17
Cw68 VGND VPWR 6.059e-17
Cw69 VGND restored 6.137e-17
Cw70 VGND shadow 1.0838e-16
Cw71 VGND shadow_gate 9.594e-17
Cw72 VGND xcompare_and_mid 1.198e-17
Cw73 VGND xcompare_nor_ab 1.0204e-16
Cw74 VGND xmain_clk_n 6.1166e-16
Cw75 VGND xmain_clk_p 7.139e-17
Cw76 VGND xmain_d_n 4.37e-17
Cw77 VGND xmain_master 7.716e-17
Cw78 VGND xmain_master_keep_n 1.032e-17
Cw79 VGND xmain_master_n 1.0847e-16
Cw80 VGND xmain_slave 7.172e-17
Cw81 VGND xmain_slave_keep_n 1.289e-17
Cw82 VGND xmain_slave_n 1.1513e-16
Cw83 VGND xrestore_a0_n 7.43e-18
Cw84 VGND xrestore_a1_n 7.09e-18
Cw85 VGND xrestore_mid 2.3685e-16
Cw86 VGND xrestore_sel_n 9.173e-17
Cw87 VGND xshadow_gate_n 3.4775e-16
Cw88 VGND xshadow_gate_p 7.502e-17
Cw89 VGND xshadow_in_n 7.09e-18
Cw90 VGND xshadow_keep_n 1.513e-17
Cw91 VGND xshadow_store 6.393e-17
Cw92 VGND xshadow_store_n 1.1808e-16
Cw93 VNB VPB 6.99523e-15
Cw94 VNB VPWR 2.09876e-15
Cw95 VNB restored 2.3788e-16
Cw96 VNB shadow 6.0695e-16
Cw97 VNB shadow_gate 2.2646e-16
Cw98 VNB xcompare_nor_ab 2.4452e-16
Cw99 VNB xcompare_or_mid 1.492e-17
Cw100 VNB xmain_clk_n 6.8166e-16
Cw101 VNB xmain_clk_p 2.9079e-16
Cw102 VNB xmain_d_n 4.139e-17
Cw103 VNB xmain_master 2.203e-16
Cw104 VNB xmain_master_n 2.1071e-16
Cw105 VNB xmain_slave 2.377e-16
Cw106 VNB xmain_slave_n 4.4736e-16
Cw107 VNB xrestore_mid 1.8595e-16
Cw108 VNB xrestore_sel_n 2.1644e-16
Cw109 VNB xshadow_gate_n 4.9354e-16
Cw110 VNB xshadow_gate_p 1.5147e-16
Cw111 VNB xshadow_store 1.9144e-16
Cw112 VNB xshadow_store_n 3.6673e-16
Cw113 VPB VPWR 1.1374e-15
Cw114 VPB restored 1.7374e-16
Cw115 VPB shadow 5.2574e-16
Cw116 VPB shadow_gate 1.0276e-16
Cw117 VPB xcompare_nor_ab 9.724e-17
Cw118 VPB xcompare_or_mid 2.797e-17
Cw119 VPB xmain_clk_n 3.7921e-16
Cw120 VPB xmain_clk_p 4.4646e-16
Cw121 VPB xmain_d_n 3.309e-17
Cw122 VPB xmain_master 1.4008e-16
Cw123 VPB xmain_master_n 1.9017e-16
Cw124 VPB xmain_slave 2.13e-16
Cw125 VPB xmain_slave_n 1.8991e-16
Cw126 VPB xrestore_mid 1.0904e-16
Cw127 VPB xrestore_sel_n 1.669e-16
Cw128 VPB xshadow_gate_n 2.4721e-16
Cw129 VPB xshadow_gate_p 1.9159e-16
Cw130 VPB xshadow_store 1.5459e-16
Cw131 VPB xshadow_store_n 3.2008e-16
Cw132 VPWR restored 5.01e-17
Cw133 VPWR shadow 2.6756e-16
Cw134 VPWR shadow_gate 5.467e-17
Cw135 VPWR xcompare_nor_ab 5.95e-17
Cw136 VPWR xcompare_nor_mid 1.377e-17
Cw137 VPWR xcompare_or_mid 1.2265e-16
Cw138 VPWR xmain_clk_n 7.681e-17
Cw139 VPWR xmain_clk_p 2.587e-16
Cw140 VPWR xmain_d_n 4.712e-17
Cw141 VPWR xmain_master 6.65e-17
Cw142 VPWR xmain_master_keep_p 1.069e-17
Cw143 VPWR xmain_master_n 5.157e-17
Cw144 VPWR xmain_slave 1.7479e-16
Cw145 VPWR xmain_slave_keep_p 9.66e-18
Cw146 VPWR xmain_slave_n 6.167e-17
Cw147 VPWR xrestore_a0_p 2.971e-17
Cw148 VPWR xrestore_a1_p 2.827e-17
Cw149 VPWR xrestore_mid 1.2839e-16
Cw150 VPWR xrestore_sel_n 9.951e-17
Cw151 VPWR xshadow_gate_n 5.094e-17
Cw152 VPWR xshadow_gate_p 2.1648e-16
Cw153 VPWR xshadow_in_p 2.379e-17
Cw154 VPWR xshadow_keep_p 8.88e-18
Cw155 VPWR xshadow_store 5.367e-17
Cw156 VPWR xshadow_store_n 1.3069e-16
Cw157 restored shadow 2.0645e-16
Cw158 restored xmain_clk_n 1.5439e-16
Cw159 restored xmain_clk_p 2.8204e-16
Cw160 restored xmain_d_n 9.074e-17
Cw161 restored xmain_master_n 1.21e-18
Cw162 restored xrestore_a1_p 4.5e-18
Cw163 restored xrestore_mid 1.5588e-16
Cw164 restored xrestore_sel_n 2.86e-18
Cw165 restored xshadow_store 1.38e-18
Cw166 shadow shadow_gate 3.0499e-16
Cw167 shadow xcompare_nor_ab 1.4349e-16
Cw168 shadow xcompare_or_mid 1.323e-17
Cw169 shadow xmain_clk_n 2.2252e-16
Cw170 shadow xmain_clk_p 4.6096e-16
Cw171 shadow xmain_d_n 1.809e-17
Cw172 shadow xmain_master 2.748e-17
Cw173 shadow xmain_master_n 4.524e-17
Cw174 shadow xmain_slave 2.0202e-16
Cw175 shadow xmain_slave_n 3.957e-17
Cw176 shadow xrestore_a0_p 8.52e-18
Cw177 shadow xrestore_a1_n 1.22e-18
Cw178 shadow xrestore_mid 2.3015e-16
Cw179 shadow xrestore_sel_n 1.3792e-16
Cw180 shadow xshadow_gate_n 9.75e-17
Cw181 shadow xshadow_gate_p 8.673e-17
Cw182 shadow xshadow_store 3.399e-17
Cw183 shadow xshadow_store_n 3.8489e-16
Cw184 shadow_gate xshadow_gate_n 9.236e-17
Cw185 shadow_gate xshadow_gate_p 4.03e-18
Cw186 shadow_gate xshadow_store_n 1.3887e-16
Cw187 xcompare_and_mid xcompare_nor_ab 4.33e-18
Cw188 xcompare_nor_ab xcompare_nor_mid 1.002e-17
Cw189 xcompare_nor_ab xcompare_or_mid 1.942e-17
Cw190 xcompare_nor_ab xmain_clk_n 3.408e-17
Cw191 xcompare_nor_mid xcompare_or_mid 2.03e-18
Cw192 xcompare_nor_mid xmain_clk_n 1.15e-18
Cw193 xcompare_or_mid xmain_clk_n 1.08e-18
Cw194 xcompare_or_mid xmain_slave 3.19e-18
Cw195 xcompare_or_mid xmain_slave_n 2.14e-18
Cw196 xmain_clk_n xmain_clk_p 5.0144e-16
Cw197 xmain_clk_n xmain_d_n 6.826e-17
Cw198 xmain_clk_n xmain_master 1.8608e-16
Cw199 xmain_clk_n xmain_master_keep_n 3.67e-18
Cw200 xmain_clk_n xmain_master_n 1.492e-16
Cw201 xmain_clk_n xmain_slave 2.5261e-16
Cw202 xmain_clk_n xmain_slave_keep_n 6.06e-18
Cw203 xmain_clk_n xmain_slave_n 9.744e-17
Cw204 xmain_clk_n xrestore_mid 4.058e-17
Cw205 xmain_clk_p xmain_d_n 1.2142e-16
Cw206 xmain_clk_p xmain_master 1.0552e-16
Cw207 xmain_clk_p xmain_master_keep_p 3.04e-18
Cw208 xmain_clk_p xmain_master_n 1.9614e-16
Cw209 xmain_clk_p xmain_slave 4.414e-17
Cw210 xmain_clk_p xmain_slave_n 8.737e-17
Cw211 xmain_clk_p xrestore_mid 2.13e-17
Cw212 xmain_d_n xmain_master_n 5.752e-17
Cw213 xmain_master xmain_master_keep_p 1.21e-18
Cw214 xmain_master xmain_master_n 2.9567e-16
Cw215 xmain_master xmain_slave 4.484e-17
Cw216 xmain_master xmain_slave_n 1.111e-17
Cw217 xmain_master_keep_n xmain_master_n 1.728e-17
Cw218 xmain_master_keep_p xmain_master_n 4.31e-18
Cw219 xmain_slave xmain_slave_keep_n 1.33e-17
Cw220 xmain_slave xmain_slave_keep_p 7.86e-18
Cw221 xmain_slave xmain_slave_n 5.147e-16
Cw222 xmain_slave xrestore_mid 1.76e-18
Cw223 xmain_slave_keep_p xmain_slave_n 1.66e-18
Cw224 xrestore_a0_n xrestore_mid 4.13e-18
Cw225 xrestore_a0_n xrestore_sel_n 1.09e-18
Cw226 xrestore_a0_p xrestore_mid 1.1e-17
Cw227 xrestore_a0_p xrestore_sel_n 1.44e-17
Cw228 xrestore_a0_p xshadow_store 2.17e-18
Cw229 xrestore_a1_n xrestore_mid 7.67e-18
Cw230 xrestore_a1_p xrestore_mid 2.047e-17
Cw231 xrestore_a1_p xrestore_sel_n 1.731e-17
Cw232 xrestore_mid xrestore_sel_n 1.6053e-16
Cw233 xrestore_mid xshadow_gate_n 3.41e-18
Cw234 xrestore_mid xshadow_gate_p 3.81e-18
Cw235 xrestore_mid xshadow_store 4.93e-18
Cw236 xrestore_mid xshadow_store_n 3.4e-18
Cw237 xrestore_sel_n xshadow_store 1.4154e-16
Cw238 xrestore_sel_n xshadow_store_n 9.66e-18
Cw239 xshadow_gate_n xshadow_gate_p 3.3699e-16
Cw240 xshadow_gate_n xshadow_in_n 4.08e-18
Cw241 xshadow_gate_n xshadow_keep_n 1.385e-17
Cw242 xshadow_gate_n xshadow_store 6.299e-17
Cw243 xshadow_gate_n xshadow_store_n 2.7874e-16
Cw244 xshadow_gate_p xshadow_in_n 3.62e-18
Cw245 xshadow_gate_p xshadow_in_p 1.798e-17
Cw246 xshadow_gate_p xshadow_keep_p 9.36e-18
Cw247 xshadow_gate_p xshadow_store 1.1851e-16
Cw248 xshadow_gate_p xshadow_store_n 3.196e-16
Cw249 xshadow_in_n xshadow_store_n 2.55e-18
Cw250 xshadow_in_p xshadow_store_n 7.63e-18
Cw251 xshadow_keep_n xshadow_store_n 5.9e-18
Cw252 xshadow_keep_p xshadow_store_n 1.15e-18
Cw253 xshadow_store xshadow_store_n 2.5612e-16
.ends razor_dfxtp_1
