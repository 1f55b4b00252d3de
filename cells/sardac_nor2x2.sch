v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -240 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -240 160 0 1 {name=p1 lab=vss}
C {devices/opin.sym} 300 0 0 0 {name=p2 lab=y}
C {devices/ipin.sym} -240 -40 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -240 -20 0 0 {name=p4 lab=b}
T {Two-input NOR, double width} -240 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MPA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 60 -180 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {1.68 um, series pair} 60 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -90 0 0 {name=MPB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -90 0 0 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 60 -90 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1.68 um, series pair} 60 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 80 0 0 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 60 80 0 1 {name=l6 sig_type=std_logic lab=vss}
T {0.84 um, pull-down} -20 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 80 0 0 {name=MNB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 80 0 0 {name=l7 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 240 80 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.84 um, pull-down} 160 180 0 0 0.15 0.15 {}
N -240 -240 20 -240 {}
N -240 160 20 160 {}
N 20 -240 20 -210 {}
N 20 -180 60 -180 {}
N 20 -150 20 -120 {}
N 20 -90 60 -90 {}
N 20 -60 20 0 {}
N 20 0 20 50 {}
N 20 0 200 0 {}
N 20 80 60 80 {}
N 20 110 20 160 {}
N 20 160 200 160 {}
N 200 0 200 50 {}
N 200 0 300 0 {}
N 200 80 240 80 {}
N 200 110 200 160 {}
