v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -160 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 160 0 1 {name=p1 lab=vss}
C {devices/opin.sym} 200 0 0 0 {name=p2 lab=y}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=a}
T {Minimum inverter} -200 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 60 0 1 {name=l2 sig_type=std_logic lab=vss}
T {0.84 um, twice the NMOS} 60 -100 0 0 0.15 0.15 {}
T {0.42 um, minimum} 60 100 0 0 0.15 0.15 {}
N -200 -160 20 -160 {}
N -200 0 -60 0 {}
N -200 160 20 160 {}
N -60 -60 -60 0 {}
N -60 -60 -20 -60 {}
N -60 0 -60 60 {}
N -60 60 -20 60 {}
N 20 -160 20 -90 {}
N 20 -60 60 -60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 200 0 {}
N 20 60 60 60 {}
N 20 90 20 160 {}
