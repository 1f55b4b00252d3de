v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 0 0 0 {name=p0 lab=a}
C {devices/iopin.sym} 240 0 0 1 {name=p1 lab=b}
C {devices/ipin.sym} -240 100 0 0 {name=p2 lab=g}
C {devices/iopin.sym} -240 -200 0 0 {name=p3 lab=vdd}
C {devices/ipin.sym} -240 -100 0 0 {name=p4 lab=gb}
C {devices/iopin.sym} -240 200 0 0 {name=p5 lab=vss}
T {Transmission gate, 4 + 4 um, low threshold, for the C3 short at VCM} -260 -260 0 0 0.4 0.4 {}
N -240 -200 -200 -200 {lab=vdd}
C {devices/lab_pin.sym} -200 -200 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -240 200 -200 200 {lab=vss}
C {devices/lab_pin.sym} -200 200 0 1 {name=l2 sig_type=std_logic lab=vss}
N -240 0 -200 0 {lab=a}
C {devices/lab_pin.sym} -200 0 0 1 {name=l3 sig_type=std_logic lab=a}
N -240 100 -200 100 {lab=g}
C {devices/lab_pin.sym} -200 100 0 1 {name=l4 sig_type=std_logic lab=g}
N -240 -100 -200 -100 {lab=gb}
C {devices/lab_pin.sym} -200 -100 0 1 {name=l5 sig_type=std_logic lab=gb}
N 200 0 240 0 {lab=b}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -80 0 0 {name=MP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 20 -50 20 -30 {lab=b}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=b}
N -40 -80 -20 -80 {lab=gb}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l8 sig_type=std_logic lab=gb}
N 20 -110 20 -130 {lab=a}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {5.4 kOhm at VCM, ss, 1.65 V, 0 C (98 kOhm standard); L = 0.35 um, the kit minimum} 30 -105 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=MN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 20 50 20 30 {lab=b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=b}
N -40 80 -20 80 {lab=g}
C {devices/lab_pin.sym} -40 80 0 0 {name=l12 sig_type=std_logic lab=g}
N 20 110 20 130 {lab=a}
C {devices/lab_pin.sym} 20 130 0 1 {name=l13 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 80 0 1 {name=l14 sig_type=std_logic lab=vss}
T {10 kOhm at VCM, ss, 1.65 V, 0 C (116 kOhm standard)} 30 55 0 0 0.15 0.15 {}
