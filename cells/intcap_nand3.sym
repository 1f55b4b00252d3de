v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -25 0 -25 {}
L 4 -20 25 0 25 {}
L 4 -20 -25 -20 25 {}
A 4 0 0 25 270 180 {}
A 4 30 0 5 0 360 {}
L 4 -40 -20 -20 -20 {}
L 4 -40 0 -20 0 {}
L 4 -40 20 -20 20 {}
L 4 40 0 35 0 {}
L 4 0 -40 0 -25 {}
L 4 0 40 0 25 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=a dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=b dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=c dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} -20 -48 0 1 0.2 0.2 {}
