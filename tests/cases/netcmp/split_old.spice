* netcmp case: one internal net feeding three resistors
.subckt cell a y vss
R1 a mid 1k
R2 mid y 1k
R3 mid vss 1k
.ends
