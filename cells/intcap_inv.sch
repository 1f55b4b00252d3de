v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -140 0 0 0 {name=p0 lab=a}
C {devices/opin.sym} 140 0 0 0 {name=p1 lab=y}
C {devices/iopin.sym} -140 -200 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -140 200 0 0 {name=p3 lab=vss}
T {Switch driver} -200 -260 0 0 0.4 0.4 {}
N -140 -200 -100 -200 {lab=vdd}
C {devices/lab_pin.sym} -100 -200 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -140 200 -100 200 {lab=vss}
C {devices/lab_pin.sym} -100 200 0 1 {name=l2 sig_type=std_logic lab=vss}
N -140 0 -100 0 {lab=a}
C {devices/lab_pin.sym} -100 0 0 1 {name=l3 sig_type=std_logic lab=a}
N 100 0 140 0 {lab=y}
C {devices/lab_pin.sym} 100 0 0 0 {name=l4 sig_type=std_logic lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -50 20 -30 {lab=y}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=y}
N -40 -80 -20 -80 {lab=a}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l6 sig_type=std_logic lab=a}
N 20 -110 20 -130 {lab=vdd}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {2 um, rise as fast as the fall} 30 -105 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 50 20 30 {lab=y}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=y}
N -40 80 -20 80 {lab=a}
C {devices/lab_pin.sym} -40 80 0 0 {name=l10 sig_type=std_logic lab=a}
N 20 110 20 130 {lab=vss}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 80 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1 um drives a switch gate} 30 55 0 0 0.15 0.15 {}
