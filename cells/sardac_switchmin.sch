v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -280 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -600 200 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -600 -80 0 0 {name=p2 lab=vcm}
C {devices/ipin.sym} -600 -120 0 0 {name=p3 lab=vi}
C {devices/ipin.sym} -600 -160 0 0 {name=p4 lab=vrp}
C {devices/ipin.sym} -600 -200 0 0 {name=p5 lab=vrn}
C {devices/ipin.sym} -560 0 0 0 {name=p6 lab=pren}
C {devices/ipin.sym} -340 0 0 0 {name=p7 lab=prep}
C {devices/ipin.sym} -120 0 0 0 {name=p8 lab=tinn}
C {devices/ipin.sym} 100 0 0 0 {name=p9 lab=tinp}
C {devices/ipin.sym} 320 0 0 0 {name=p10 lab=gp}
C {devices/ipin.sym} 540 0 0 0 {name=p11 lab=gn}
C {devices/iopin.sym} 720 80 0 0 {name=p12 lab=bot}
T {Bottom-plate switches, 2C and 1C} -600 -380 0 0 0.4 0.4 {}
T {Transmission gates to vcm and the input, a PMOS to vrp and an NMOS to vrn} -600 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 0 0 0 {name=Mcp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -440 0 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {precharge, PMOS half} -540 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -280 0 2 1 {name=Mcn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 0 0 1 {name=l2 sig_type=std_logic lab=vss}
T {precharge,
a whole cycle to settle} -320 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -60 0 0 0 {name=Mip L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {sampling gate, PMOS half} -100 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 2 1 {name=Min L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {sampling gate, minimum,
R C under 10 ns} 120 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 0 0 0 {name=Mrp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 0 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {vrp by PMOS, minimum} 340 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 2 1 {name=Mrn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 0 0 1 {name=l6 sig_type=std_logic lab=vss}
T {vrn by NMOS,
20 kOhm or less} 560 100 0 0 0.15 0.15 {}
N -600 -200 620 -200 {}
N -600 -160 400 -160 {}
N -600 -120 -40 -120 {}
N -600 -80 -480 -80 {}
N -560 0 -520 0 {}
N -480 -80 -480 -30 {}
N -480 -80 -260 -80 {}
N -480 0 -440 0 {}
N -480 30 -480 80 {}
N -480 80 -260 80 {}
N -340 0 -300 0 {}
N -260 -80 -260 -30 {}
N -260 0 -220 0 {}
N -260 30 -260 80 {}
N -260 80 -40 80 {}
N -120 0 -80 0 {}
N -40 -120 -40 -30 {}
N -40 -120 180 -120 {}
N -40 0 0 0 {}
N -40 30 -40 80 {}
N -40 80 180 80 {}
N 100 0 140 0 {}
N 180 -120 180 -30 {}
N 180 0 220 0 {}
N 180 30 180 80 {}
N 180 80 400 80 {}
N 320 0 360 0 {}
N 400 -160 400 -30 {}
N 400 0 440 0 {}
N 400 30 400 80 {}
N 400 80 620 80 {}
N 540 0 580 0 {}
N 620 -200 620 -30 {}
N 620 0 660 0 {}
N 620 30 620 80 {}
N 620 80 720 80 {}
