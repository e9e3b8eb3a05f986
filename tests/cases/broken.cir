Divider with an undefined subcircuit
V1 in 0 DC 1
R1 in mid 1k
X1 mid 0 missing_cell
.end
