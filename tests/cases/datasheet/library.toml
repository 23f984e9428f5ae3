# Cells of the datasheet tests

[xor2_1]
drive = 1
footprint = "xor2"
functions = { X = "A ^ B" }
kit = "sky130_fd_sc_hd__xor2_1"

[dlxtp_1]
role = "latch"
drive = 1
footprint = "dlxtp"
clock = "GATE"
data = "D"
output = "Q"
kit = "sky130_fd_sc_hd__dlxtp_1"

[dfxtp_1]
role = "flip-flop"
drive = 1
footprint = "dfxtp"
clock = "CLK"
data = "D"
output = "Q"
kit = "sky130_fd_sc_hd__dfxtp_1"

[tap_1]
role = "tap"
kit = "sky130_fd_sc_hd__tapvpwrvgnd_1"

[inv_1]
drive = 1
footprint = "inv"
functions = { Y = "!A" }
kit = "sky130_fd_sc_hd__inv_1"

[mux2_1]
drive = 1
footprint = "mux2"
functions = { X = "(A0 & !S) | (A1 & S)" }
kit = "sky130_fd_sc_hd__mux2_1"

[razor_dfxtp_1]
role = "razor"
drive = 1
footprint = "razor_dfxtp"
