* netcmp case: the third resistor moved to a net of its own
.subckt cell a y vss
R1 a mid 1k
R2 mid y 1k
R3 other vss 1k
.ends
