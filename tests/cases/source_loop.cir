Two sources forced onto one node
V1 in 0 DC 1
V2 in 0 DC 2
R1 in 0 1k
.end
