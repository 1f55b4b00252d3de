v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -420 -180 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -420 200 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -360 0 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -360 -130 0 0 {name=p3 lab=refn}
C {devices/ipin.sym} -360 130 0 0 {name=p4 lab=refen}
C {devices/opin.sym} 300 -120 0 0 {name=p5 lab=xn}
C {devices/opin.sym} 300 -60 0 0 {name=p6 lab=x}
C {devices/opin.sym} 300 120 0 0 {name=p7 lab=yn}
C {devices/opin.sym} 300 60 0 0 {name=p8 lab=y}
T {Bit decode} -420 -300 0 0 0.4 0.4 {}
T {x = refen and b, so the p side takes vrp and the n side vrn when b is high} -420 -250 0 0 0.2 0.2 {}
T {y = not (refen and not b), so the p side takes vrn and the n side vrp when b is low} -420 -225 0 0 0.2 0.2 {}
C {sardac_inv.sym} -240 0 0 0 {name=xb}
T {bit input,
minimum} -330 60 0 0 0.15 0.15 {}
C {sardac_nor2.sym} 0 -120 0 0 {name=xx}
C {sardac_nand2.sym} 0 120 0 0 {name=xy}
C {devices/lab_pin.sym} -100 0 1 1 {name=l1 sig_type=std_logic lab=bn}
C {sardac_inv.sym} 160 -120 0 0 {name=xxn}
C {sardac_inv.sym} 160 120 0 0 {name=xyn}
C {devices/lab_pin.sym} -240 -40 1 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -240 40 1 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -160 1 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -80 1 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 80 1 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 160 1 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -160 1 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 -80 1 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 80 1 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 160 1 1 {name=l11 sig_type=std_logic lab=vss}
N -360 -130 -40 -130 {}
N -360 0 -280 0 {}
N -360 130 -40 130 {}
N -200 0 -100 0 {}
N -100 -110 -100 0 {}
N -100 -110 -40 -110 {}
N -100 0 -100 110 {}
N -100 110 -40 110 {}
N 40 -120 80 -120 {}
N 40 120 80 120 {}
N 80 -120 80 -60 {}
N 80 -120 120 -120 {}
N 80 -60 300 -60 {}
N 80 60 80 120 {}
N 80 60 300 60 {}
N 80 120 120 120 {}
N 200 -120 300 -120 {}
N 200 120 300 120 {}
