v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -200 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -240 240 0 1 {name=p1 lab=vss}
C {devices/opin.sym} 260 0 0 0 {name=p2 lab=y}
C {devices/ipin.sym} -240 -30 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -240 30 0 0 {name=p4 lab=b}
T {Two-input NAND} -240 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {0.84 um, pull-up} 70 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -100 0 0 {name=MPB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {0.84 um, pull-up} 250 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 60 60 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 160 0 0 {name=l7 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 60 160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.84 um, series pair} 60 30 0 0 0.15 0.15 {}
T {0.84 um, series pair} 60 130 0 0 0.15 0.15 {}
N -240 -200 20 -200 {}
N -240 240 20 240 {}
N 20 -200 20 -130 {}
N 20 -200 200 -200 {}
N 20 -100 60 -100 {}
N 20 -70 20 0 {}
N 20 0 20 30 {}
N 20 0 200 0 {}
N 20 60 60 60 {}
N 20 90 20 130 {}
N 20 160 60 160 {}
N 20 190 20 240 {}
N 200 -200 200 -130 {}
N 200 -100 240 -100 {}
N 200 -70 200 0 {}
N 200 0 260 0 {}
