v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -240 -20 0 0 {name=p0 lab=a}
C {devices/ipin.sym} -240 20 0 0 {name=p1 lab=b}
C {devices/ipin.sym} -240 60 0 0 {name=p2 lab=c}
C {devices/opin.sym} 280 0 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -240 -240 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -240 380 0 0 {name=p5 lab=vss}
T {Three-input NAND} -260 -300 0 0 0.4 0.4 {}
N -240 -240 -200 -240 {lab=vdd}
C {devices/lab_pin.sym} -200 -240 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -240 380 -200 380 {lab=vss}
C {devices/lab_pin.sym} -200 380 0 1 {name=l2 sig_type=std_logic lab=vss}
N -240 -20 -200 -20 {lab=a}
C {devices/lab_pin.sym} -200 -20 0 1 {name=l3 sig_type=std_logic lab=a}
N -240 20 -200 20 {lab=b}
C {devices/lab_pin.sym} -200 20 0 1 {name=l4 sig_type=std_logic lab=b}
N -240 60 -200 60 {lab=c}
C {devices/lab_pin.sym} -200 60 0 1 {name=l5 sig_type=std_logic lab=c}
N 240 0 280 0 {lab=y}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=y}
C {sky130_fd_pr/pfet_01v8.sym} -60 -120 0 0 {name=MPA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -40 -90 -40 -70 {lab=y}
C {devices/lab_pin.sym} -40 -70 0 1 {name=l7 sig_type=std_logic lab=y}
N -100 -120 -80 -120 {lab=a}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l8 sig_type=std_logic lab=a}
N -40 -150 -40 -170 {lab=vdd}
C {devices/lab_pin.sym} -40 -170 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 -120 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {1 um, in parallel} -30 -145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -120 0 0 {name=MPB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 100 -90 100 -70 {lab=y}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l11 sig_type=std_logic lab=y}
N 40 -120 60 -120 {lab=b}
C {devices/lab_pin.sym} 40 -120 0 0 {name=l12 sig_type=std_logic lab=b}
N 100 -150 100 -170 {lab=vdd}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {1 um, in parallel} 110 -145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -120 0 0 {name=MPC L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 240 -90 240 -70 {lab=y}
C {devices/lab_pin.sym} 240 -70 0 1 {name=l15 sig_type=std_logic lab=y}
N 180 -120 200 -120 {lab=c}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l16 sig_type=std_logic lab=c}
N 240 -150 240 -170 {lab=vdd}
C {devices/lab_pin.sym} 240 -170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {1 um, in parallel} 250 -145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 60 0 0 {name=MNA L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 60 30 60 10 {lab=y}
C {devices/lab_pin.sym} 60 10 0 1 {name=l19 sig_type=std_logic lab=y}
N 0 60 20 60 {lab=a}
C {devices/lab_pin.sym} 0 60 0 0 {name=l20 sig_type=std_logic lab=a}
N 60 90 60 110 {lab=x}
C {devices/lab_pin.sym} 60 110 0 1 {name=l21 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 60 60 0 1 {name=l22 sig_type=std_logic lab=vss}
T {1.5 um, three in series} 70 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 170 0 0 {name=MNB L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 60 140 60 120 {lab=x}
C {devices/lab_pin.sym} 60 120 0 1 {name=l23 sig_type=std_logic lab=x}
N 0 170 20 170 {lab=b}
C {devices/lab_pin.sym} 0 170 0 0 {name=l24 sig_type=std_logic lab=b}
N 60 200 60 220 {lab=z}
C {devices/lab_pin.sym} 60 220 0 1 {name=l25 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 60 170 0 1 {name=l26 sig_type=std_logic lab=vss}
T {1.5 um, three in series} 70 145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 280 0 0 {name=MNC L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 60 250 60 230 {lab=z}
C {devices/lab_pin.sym} 60 230 0 1 {name=l27 sig_type=std_logic lab=z}
N 0 280 20 280 {lab=c}
C {devices/lab_pin.sym} 0 280 0 0 {name=l28 sig_type=std_logic lab=c}
N 60 310 60 330 {lab=vss}
C {devices/lab_pin.sym} 60 330 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 280 0 1 {name=l30 sig_type=std_logic lab=vss}
T {1.5 um, three in series} 70 255 0 0 0.15 0.15 {}
