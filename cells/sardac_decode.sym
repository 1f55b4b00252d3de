v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=b dir=in}
T {b} -56 -6 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=refn dir=in}
T {refn} -56 -46 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=refen dir=in}
T {refen} -56 34 0 0 0.15 0.15 {}
L 4 -40 -100 -40 -80 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=xn dir=out}
T {xn} -44 -76 1 0 0.15 0.15 {}
L 4 40 -100 40 -80 {}
B 5 37.5 -102.5 42.5 -97.5 {name=yn dir=out}
T {yn} 36 -76 1 0 0.15 0.15 {}
L 4 -40 80 -40 100 {}
B 5 -42.5 97.5 -37.5 102.5 {name=y dir=out}
T {y} -44 76 1 1 0.15 0.15 {}
L 4 40 80 40 100 {}
B 5 37.5 97.5 42.5 102.5 {name=x dir=out}
T {x} 36 76 1 1 0.15 0.15 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} -4 -76 1 0 0.15 0.15 {}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vss} -4 76 1 1 0.15 0.15 {}
T {decode} 0.0 -10.0 0 0 0.25 0.25 {hcenter=true}
T {@name} 64 -96 0 0 0.2 0.2 {}
