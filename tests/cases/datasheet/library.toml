# Cells of the datasheet tests

[xor2_1]
drive = 1
footprint = "xor2"
functions = { X = "A ^ B" }
kit = "sky130_fd_sc_hd__xor2_1"

[dlxtp_1]
role = "latch"
kit = "sky130_fd_sc_hd__dlxtp_1"

[tap_1]
role = "tap"
kit = "sky130_fd_sc_hd__tapvpwrvgnd_1"
