v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -240 -20 0 0 {name=p0 lab=a}
C {devices/ipin.sym} -240 20 0 0 {name=p1 lab=b}
C {devices/opin.sym} 240 0 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -240 -280 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -240 240 0 0 {name=p4 lab=vss}
T {Two-input NOR} -260 -340 0 0 0.4 0.4 {}
N -240 -280 -200 -280 {lab=vdd}
C {devices/lab_pin.sym} -200 -280 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -240 240 -200 240 {lab=vss}
C {devices/lab_pin.sym} -200 240 0 1 {name=l2 sig_type=std_logic lab=vss}
N -240 -20 -200 -20 {lab=a}
C {devices/lab_pin.sym} -200 -20 0 1 {name=l3 sig_type=std_logic lab=a}
N -240 20 -200 20 {lab=b}
C {devices/lab_pin.sym} -200 20 0 1 {name=l4 sig_type=std_logic lab=b}
N 200 0 240 0 {lab=y}
C {devices/lab_pin.sym} 200 0 0 0 {name=l5 sig_type=std_logic lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 20 -200 0 0 {name=MPA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 40 -170 40 -150 {lab=x}
C {devices/lab_pin.sym} 40 -150 0 1 {name=l6 sig_type=std_logic lab=x}
N -20 -200 0 -200 {lab=a}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=a}
N 40 -230 40 -250 {lab=vdd}
C {devices/lab_pin.sym} 40 -250 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -200 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {2 um, in series} 50 -225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -80 0 0 {name=MPB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 40 -50 40 -30 {lab=y}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l10 sig_type=std_logic lab=y}
N -20 -80 0 -80 {lab=b}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l11 sig_type=std_logic lab=b}
N 40 -110 40 -130 {lab=x}
C {devices/lab_pin.sym} 40 -130 0 1 {name=l12 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 40 -80 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {2 um, in series} 50 -105 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 120 0 0 {name=MNA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -40 90 -40 70 {lab=y}
C {devices/lab_pin.sym} -40 70 0 1 {name=l14 sig_type=std_logic lab=y}
N -100 120 -80 120 {lab=a}
C {devices/lab_pin.sym} -100 120 0 0 {name=l15 sig_type=std_logic lab=a}
N -40 150 -40 170 {lab=vss}
C {devices/lab_pin.sym} -40 170 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 120 0 1 {name=l17 sig_type=std_logic lab=vss}
T {0.5 um, in parallel} -30 95 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MNB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 90 120 70 {lab=y}
C {devices/lab_pin.sym} 120 70 0 1 {name=l18 sig_type=std_logic lab=y}
N 60 120 80 120 {lab=b}
C {devices/lab_pin.sym} 60 120 0 0 {name=l19 sig_type=std_logic lab=b}
N 120 150 120 170 {lab=vss}
C {devices/lab_pin.sym} 120 170 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 120 0 1 {name=l21 sig_type=std_logic lab=vss}
T {0.5 um, in parallel} 130 95 0 0 0.15 0.15 {}
