v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -12 -20 12 {}
L 4 20 -12 20 12 {}
L 4 -20 -12 20 12 {}
L 4 -20 12 20 -12 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -40 -20 -12 {}
A 4 -20 16 4 0 360 {}
L 4 -20 20 -20 40 {}
L 4 20 -40 20 -24 {}
L 4 20 40 20 24 {}
T {4/4 lvt} 4 -30 0 0 0.15 0.15 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -22.5 -42.5 -17.5 -37.5 {name=g dir=in}
B 5 17.5 -42.5 22.5 -37.5 {name=vdd dir=inout}
B 5 -22.5 37.5 -17.5 42.5 {name=gb dir=in}
B 5 17.5 37.5 22.5 42.5 {name=vss dir=inout}
T {@name} 24 14 0 0 0.2 0.2 {}
