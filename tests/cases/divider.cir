Resistor divider
V1 in 0 DC 1
R1 in mid 1k
R2 mid 0 3k
.end
