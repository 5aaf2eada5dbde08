v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=pmos
format="@name @pinlist @model l=@l nfin=@nfin"
template="name=N1 model=pmos_lvt l=20n nfin=2"}
V {}
S {}
E {}
L 4 20 -30 20 -10 {}
L 4 20 10 20 30 {}
L 4 4 -10 20 -10 {}
L 4 4 10 20 10 {}
L 4 4 -12 4 12 {}
L 4 -20 0 0 0 {}
L 4 0 -12 0 12 {}
L 4 20 0 40 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=in}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {@model nfin=@nfin l=@l} 25 12 0 0 0.15 0.15 {}
