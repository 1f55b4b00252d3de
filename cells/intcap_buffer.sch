v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -240 0 0 0 {name=p0 lab=in}
C {devices/opin.sym} 240 0 0 0 {name=p1 lab=t}
C {devices/opin.sym} 240 60 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -240 -200 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -240 200 0 0 {name=p4 lab=vss}
T {Control input buffer} -260 -260 0 0 0.4 0.4 {}
N -240 -200 -200 -200 {lab=vdd}
C {devices/lab_pin.sym} -200 -200 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -240 200 -200 200 {lab=vss}
C {devices/lab_pin.sym} -200 200 0 1 {name=l2 sig_type=std_logic lab=vss}
N -240 0 -200 0 {lab=in}
C {devices/lab_pin.sym} -200 0 0 1 {name=l3 sig_type=std_logic lab=in}
N 200 0 240 0 {lab=t}
C {devices/lab_pin.sym} 200 0 0 0 {name=l4 sig_type=std_logic lab=t}
N 200 60 240 60 {lab=b}
C {devices/lab_pin.sym} 200 60 0 0 {name=l5 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8.sym} -80 -80 0 0 {name=MAP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -60 -50 -60 -30 {lab=b}
C {devices/lab_pin.sym} -60 -30 0 1 {name=l6 sig_type=std_logic lab=b}
N -120 -80 -100 -80 {lab=in}
C {devices/lab_pin.sym} -120 -80 0 0 {name=l7 sig_type=std_logic lab=in}
N -60 -110 -60 -130 {lab=vdd}
C {devices/lab_pin.sym} -60 -130 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 -80 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {input buffer} -50 -105 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 80 0 0 {name=MAN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -60 50 -60 30 {lab=b}
C {devices/lab_pin.sym} -60 30 0 1 {name=l10 sig_type=std_logic lab=b}
N -120 80 -100 80 {lab=in}
C {devices/lab_pin.sym} -120 80 0 0 {name=l11 sig_type=std_logic lab=in}
N -60 110 -60 130 {lab=vss}
C {devices/lab_pin.sym} -60 130 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 80 0 1 {name=l13 sig_type=std_logic lab=vss}
T {input buffer} -50 55 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -80 0 0 {name=MBP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 120 -50 120 -30 {lab=t}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l14 sig_type=std_logic lab=t}
N 60 -80 80 -80 {lab=b}
C {devices/lab_pin.sym} 60 -80 0 0 {name=l15 sig_type=std_logic lab=b}
N 120 -110 120 -130 {lab=vdd}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {restored} 130 -105 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=MBN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 50 120 30 {lab=t}
C {devices/lab_pin.sym} 120 30 0 1 {name=l18 sig_type=std_logic lab=t}
N 60 80 80 80 {lab=b}
C {devices/lab_pin.sym} 60 80 0 0 {name=l19 sig_type=std_logic lab=b}
N 120 110 120 130 {lab=vss}
C {devices/lab_pin.sym} 120 130 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 80 0 1 {name=l21 sig_type=std_logic lab=vss}
T {restored} 130 55 0 0 0.15 0.15 {}
