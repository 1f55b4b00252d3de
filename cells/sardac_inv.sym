v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
A 4 20 0 5 0 360 {}
L 4 -40 0 -20 0 {}
L 4 40 0 25 0 {}
L 4 0 -40 0 -11 {}
L 4 0 40 0 11 {}
L 4 -40 0 -22 0 {}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
L 4 20 0 40 0 {}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
L 4 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 20 0 40 {}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} -8 -34 0 1 0.2 0.2 {}
