v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -30 -30 30 90 {}
T {DFFASRHQNx1_ASAP7_75t_R} -28 -28 0 0 0.15 0.15 {}
T {@name} -28 92 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} 4 94 0 0 0.12 0.12 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
T {VDD} 4 -46 0 0 0.12 0.12 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=CLK dir=in}
T {CLK} -36 -6 0 0 0.12 0.12 {}
B 5 -42.5 17.5 -37.5 22.5 {name=D dir=in}
T {D} -36 14 0 0 0.12 0.12 {}
B 5 -42.5 37.5 -37.5 42.5 {name=RESETN dir=in}
T {RESETN} -36 34 0 0 0.12 0.12 {}
B 5 -42.5 57.5 -37.5 62.5 {name=SETN dir=in}
T {SETN} -36 54 0 0 0.12 0.12 {}
B 5 37.5 -2.5 42.5 2.5 {name=QN dir=out}
T {QN} 22 -6 0 0 0.12 0.12 {}
