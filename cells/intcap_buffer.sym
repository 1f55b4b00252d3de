v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -45 -15 -45 15 {}
L 4 -45 -15 -15 0 {}
L 4 -45 15 -15 0 {}
A 4 -11 0 4 0 360 {}
L 4 15 -15 15 15 {}
L 4 15 -15 45 0 {}
L 4 15 15 45 0 {}
A 4 49 0 4 0 360 {}
L 4 -7 0 15 0 {}
L 4 0 0 0 40 {}
L 4 -40 -40 -40 -8 {}
L 4 -40 40 -40 8 {}
L 4 -60 0 -45 0 {}
L 4 53 0 60 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=t dir=out}
B 5 -2.5 37.5 2.5 42.5 {name=b dir=out}
B 5 -42.5 -42.5 -37.5 -37.5 {name=vdd dir=inout}
B 5 -42.5 37.5 -37.5 42.5 {name=vss dir=inout}
T {@name} -30 -38 0 0 0.2 0.2 {}
