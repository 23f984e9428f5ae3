# Route record of the datasheet tests

[xor2_1]
route = "lclayout"
placement = "stored"
iterations = 7
sites = 6

[dlxtp_1]
route = "lclayout"
placement = "stored"
iterations = 153
sites = 13

[dfxtp_1]
route = "lclayout"
placement = "stored"
iterations = 71
sites = 20

[tap_1]
route = "gdstk"
message = "the cell has no transistors, so lclayout has nothing to place"
sites = 1
