v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
A 4 -45 0 30 318 84 {}
A 4 -20 20 40 270 60 {}
A 4 -20 -20 40 30 60 {}
A 4 25 0 5 0 360 {}
L 4 -40 -10 -22 -10 {}
L 4 -40 10 -22 10 {}
L 4 40 0 30 0 {}
L 4 0 -40 0 -17 {}
L 4 0 40 0 17 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=a dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=b dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} -20 -38 0 1 0.2 0.2 {}
