# Cells of the characteriser's tests

[rcinv]
drive = 1
footprint = "rcinv"
functions = { Y = "!A" }
