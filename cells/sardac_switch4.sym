v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -100 60 -100 60 100 -60 100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vcm dir=in}
T {vcm} -56 -86 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vi dir=in}
T {vi} -56 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vrp dir=in}
T {vrp} -56 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vrn dir=in}
T {vrn} -56 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=prep dir=in}
T {prep} -56 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pren dir=in}
T {pren} -56 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=tinp dir=in}
T {tinp} -56 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=tinn dir=in}
T {tinn} -56 54 0 0 0.15 0.15 {}
L 4 -40 100 -40 120 {}
B 5 -42.5 117.5 -37.5 122.5 {name=gp dir=in}
T {gp} -44 96 1 1 0.15 0.15 {}
L 4 40 100 40 120 {}
B 5 37.5 117.5 42.5 122.5 {name=gn dir=in}
T {gn} 36 96 1 1 0.15 0.15 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=bot dir=inout}
T {bot} -4 -96 1 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
T {vdd} 56 -46 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {vss} 56 34 0 1 0.15 0.15 {}
T {4C
switch} 0.0 -10.0 0 0 0.25 0.25 {hcenter=true}
T {@name} 64 -116 0 0 0.2 0.2 {}
