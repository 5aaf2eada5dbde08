v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist BUFx4_ASAP7_75t_R"
template="name=X1"}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -30 0 -10 {}
L 4 0 10 0 30 {}
B 5 -2.5 27.5 2.5 32.5 {name=VSS dir=inout}
B 5 -2.5 -32.5 2.5 -27.5 {name=VDD dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
T {@name BUFx4} -20 -45 0 0 0.2 0.2 {}
