v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -20 -20 -12 -10 -10 0 -12 10 -20 20 {}
P 4 7 -20 -20 0 -18 14 -9 20 0 14 9 0 18 -20 20 {}
A 4 25 0 5 0 360 {}
L 4 40 0 30 0 {}
L 4 0 -40 0 -17 {}
L 4 0 40 0 17 {}
L 4 -40 -20 -22 -20 {}
L 4 -40 0 -22 0 {}
L 4 -40 20 -22 20 {}
L 4 -40 -20 -20 -20 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=a dir=in}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=b dir=in}
L 4 -40 20 -20 20 {}
B 5 -42.5 17.5 -37.5 22.5 {name=c dir=in}
L 4 20 0 40 0 {}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
L 4 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 20 0 40 {}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} -8 -34 0 1 0.2 0.2 {}
