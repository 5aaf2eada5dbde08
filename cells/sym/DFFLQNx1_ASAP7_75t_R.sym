v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist DFFLQNx1_ASAP7_75t_R"
template="name=X1"}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 -30 30 30 30 {}
L 4 -30 -30 -30 30 {}
L 4 30 -30 30 30 {}
L 4 -30 4 -22 10 {}
L 4 -22 10 -30 16 {}
L 4 -40 -10 -30 -10 {}
L 4 -40 10 -30 10 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -42.5 7.5 -37.5 12.5 {name=CLK dir=in}
B 5 -42.5 -12.5 -37.5 -7.5 {name=D dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=QN dir=out}
T {@name DFFLQNx1 (falling edge)} -30 -55 0 0 0.2 0.2 {}
T {D} -26 -15 0 0 0.15 0.15 {}
T {QN} 10 -5 0 0 0.15 0.15 {}
