* two followers in a cell, one more at the top
.subckt pair a b out vdd vss
xq1 vdd a out vss npn13G2 Nx=1
xq2 vdd b mid vss npn13G2 Nx=2
r1 mid vss 1k
.ends pair
xdut in1 in2 o vdd 0 pair
xq3 vdd o 0 0 npn13G2 Nx=1
