v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -2000 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -800 280 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -800 -760 0 0 {name=p2 lab=clka}
C {devices/opin.sym} 3200 -1870 0 0 {name=p3 lab=ph1}
C {devices/opin.sym} 3200 -1540 0 0 {name=p4 lab=ph1b}
C {devices/opin.sym} 3200 -1210 0 0 {name=p5 lab=ph1d}
C {devices/opin.sym} 3200 -880 0 0 {name=p6 lab=ph2}
C {devices/opin.sym} 3200 -550 0 0 {name=p7 lab=ph2b}
C {devices/opin.sym} 3200 -220 0 0 {name=p8 lab=ph2d}
C {devices/opin.sym} 3200 110 0 0 {name=p9 lab=step}
T {Non-overlapping clock phase generator} -800 -2400 0 0 0.6 0.6 {}
T {Each phase rises only after the other side has fallen at its own output, so a runt on clka can shorten a phase but never make two overlap.} -800 -2300 0 0 0.3 0.3 {}
T {Each delay is a res_high_po into a MIM capacitor, restored by a long inverter.} -800 -2260 0 0 0.3 0.3 {}
T {ph1: NOR gate, ph1d lag and the gap before ph2} -700 -2080 0 0 0.4 0.4 {}
T {ph2: NOR gate, ph2d lag and the gap before step} -700 -1280 0 0 0.4 0.4 {}
T {step: NOR gate and the controller's time before ph1 (sd)} -700 -480 0 0 0.4 0.4 {}
T {clka buffer} -500 -1040 0 0 0.3 0.3 {}
T {Phase drivers and wire loads} 2300 -2080 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -700 0 0 {name=MI0N L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -400 -820 0 0 {name=MI0P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 -700 0 0 {name=MI1N L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -200 -820 0 0 {name=MI1P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1500 0 0 {name=MA1N1 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1500 0 0 {name=MA1N2 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1500 0 0 {name=MA1N3 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1820 0 0 {name=MA1P1 L=0.15 W=1.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1720 0 0 {name=MA1P2 L=0.15 W=1.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1620 0 0 {name=MA1P3 L=0.15 W=1.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 -1500 0 0 {name=MX1N L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -1620 0 0 {name=MX1P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1810 0 0 {name=MPH1N L=0.15 W=1.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1930 0 0 {name=MPH1P L=0.15 W=3.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -1480 0 0 {name=MY1N L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -1600 0 0 {name=MY1P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1480 0 0 {name=MPH1BN L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1600 0 0 {name=MPH1BP L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 760 -1560 1 0 {name=RD1 W=0.35 L=90 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -1500 0 0 {name=CD1 W=3 L=3 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 -1500 0 0 {name=MQ1N L=4 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -1620 0 0 {name=MQ1P L=4 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -1500 0 0 {name=MB1N1 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -1500 0 0 {name=MB1N2 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -1720 0 0 {name=MB1P1 L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -1620 0 0 {name=MB1P2 L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1150 0 0 {name=MPD1N L=0.15 W=1.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1270 0 0 {name=MPD1P L=0.15 W=3.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1500 -1560 1 0 {name=RD3 W=0.35 L=600 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -1500 0 0 {name=CD3 W=3 L=3 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -1500 0 0 {name=MQ3N L=2 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1620 0 0 {name=MQ3P L=2 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MA2N1 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=MA2N2 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=MA2N3 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=MA2N4 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1120 0 0 {name=MA2P1 L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1020 0 0 {name=MA2P2 L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -920 0 0 {name=MA2P3 L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -820 0 0 {name=MA2P4 L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 -700 0 0 {name=MX2N L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -820 0 0 {name=MX2P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -820 0 0 {name=MPH2N L=0.15 W=1.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -940 0 0 {name=MPH2P L=0.15 W=3.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -490 0 0 {name=MY2N L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -610 0 0 {name=MY2P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -490 0 0 {name=MPH2BN L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -610 0 0 {name=MPH2BP L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 960 -760 1 0 {name=RD2 W=0.35 L=90 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -700 0 0 {name=CD2 W=3 L=3 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -700 0 0 {name=MQ2N L=4 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -820 0 0 {name=MQ2P L=4 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -700 0 0 {name=MB2N1 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -700 0 0 {name=MB2N2 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -920 0 0 {name=MB2P1 L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -820 0 0 {name=MB2P2 L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -160 0 0 {name=MPD2N L=0.15 W=1.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -280 0 0 {name=MPD2P L=0.15 W=3.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1700 -760 1 0 {name=RD4 W=0.35 L=300 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -700 0 0 {name=CD4 W=3 L=3 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -700 0 0 {name=MQ4N L=2 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -820 0 0 {name=MQ4P L=2 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MA5N1 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MA5N2 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MA5N3 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -220 0 0 {name=MA5P1 L=0.15 W=1.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MA5P2 L=0.15 W=1.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=MA5P3 L=0.15 W=1.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=MX5N L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -20 0 0 {name=MX5P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 170 0 0 {name=MSTN L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 50 0 0 {name=MSTP L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 760 40 1 0 {name=RD5 W=0.35 L=480 mult=1 model=res_high_po spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 100 0 0 {name=CD5 W=4.5 L=4.5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 100 0 0 {name=MQ5N L=2 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -20 0 0 {name=MQ5P L=2 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 100 0 0 {name=MS5N1 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 200 0 0 {name=MS5N2 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -20 0 0 {name=MS5P1 L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -20 0 0 {name=MS5P2 L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MSDN L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -20 0 0 {name=MSDP L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/capa.sym} 3040 -1840 0 0 {name=Cwireph1 value=40f}
C {devices/capa.sym} 3040 -1510 0 0 {name=Cwireph1b value=20f}
C {devices/capa.sym} 3040 -1180 0 0 {name=Cwireph1d value=40f}
C {devices/capa.sym} 3040 -850 0 0 {name=Cwireph2 value=40f}
C {devices/capa.sym} 3040 -520 0 0 {name=Cwireph2b value=20f}
C {devices/capa.sym} 3040 -190 0 0 {name=Cwireph2d value=40f}
C {devices/capa.sym} 3040 140 0 0 {name=Cwirestep value=5f}
C {devices/lab_pin.sym} -700 -2000 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 -1400 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -1820 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 -1820 0 0 {name=l4 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 -1720 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -1770 0 1 {name=l6 sig_type=std_logic lab=a1a}
C {devices/lab_pin.sym} -40 -1720 0 0 {name=l7 sig_type=std_logic lab=ph2d}
C {devices/lab_pin.sym} 20 -1620 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -1670 0 1 {name=l9 sig_type=std_logic lab=a1b}
C {devices/lab_pin.sym} -40 -1620 0 0 {name=l10 sig_type=std_logic lab=sdb}
T {series pull-up of the NOR} 30 -1890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -1500 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 -1500 0 0 {name=l12 sig_type=std_logic lab=ckb}
T {ph1 gate, NOR of ckb,
ph2d and sdb} 30 -1460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -1500 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -1500 0 0 {name=l14 sig_type=std_logic lab=ph2d}
T {ph2d low before ph1 may
rise} 230 -1460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -1500 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -1500 0 0 {name=l16 sig_type=std_logic lab=sdb}
T {step seen by the
controller before ph1
rises} 430 -1460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 -1620 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -1500 0 1 {name=l18 sig_type=std_logic lab=vss}
T {ph1 predriver} 590 -1460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 -1560 0 0 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 760 -1580 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -1560 0 1 {name=l21 sig_type=std_logic lab=r1}
T {90 kOhm into XCD1 and the
restoring gate, sets the ph1d
lag} 720 -1670 0 0 0.15 0.15 {}
T {20 fF} 870 -1460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 -1560 0 0 {name=l22 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 980 -1620 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -1500 0 1 {name=l24 sig_type=std_logic lab=vss}
T {restores the RC edge
L=4 gate adds a delay that
spreads less over corners
than the RC} 990 -1460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1160 -1720 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -1720 0 0 {name=l26 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1160 -1620 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 -1670 0 1 {name=l28 sig_type=std_logic lab=b1a}
T {series pull-up of the NOR} 1170 -1790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1160 -1500 0 1 {name=l29 sig_type=std_logic lab=vss}
T {ph1d is ph1 or its
delayed copy} 1170 -1460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1360 -1500 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -1500 0 0 {name=l31 sig_type=std_logic lab=n1}
T {ph1d is ph1 or its
delayed copy} 1370 -1460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 -1560 0 0 {name=l32 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1500 -1580 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 -1560 0 1 {name=l34 sig_type=std_logic lab=r3}
T {600 kOhm into XCD3, holds ph2
off after ph1d falls} 1460 -1670 0 0 0.15 0.15 {}
T {20 fF} 1610 -1460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -1560 0 0 {name=l35 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 1720 -1620 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -1500 0 1 {name=l37 sig_type=std_logic lab=vss}
T {restores the RC edge} 1730 -1460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 -1560 0 1 {name=l38 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} -700 -1200 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 -600 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -1120 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 -1120 0 0 {name=l42 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 -1020 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l44 sig_type=std_logic lab=a2a}
C {devices/lab_pin.sym} -40 -1020 0 0 {name=l45 sig_type=std_logic lab=ph1d}
C {devices/lab_pin.sym} 20 -920 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l47 sig_type=std_logic lab=a2b}
C {devices/lab_pin.sym} -40 -920 0 0 {name=l48 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 20 -820 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l50 sig_type=std_logic lab=a2c}
C {devices/lab_pin.sym} -40 -820 0 0 {name=l51 sig_type=std_logic lab=sd}
T {series pull-up of the NOR} 30 -1190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 -700 0 0 {name=l53 sig_type=std_logic lab=ck}
T {ph2 gate, NOR of ck,
ph1d, its delayed copy
and sd} 30 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -700 0 0 {name=l55 sig_type=std_logic lab=ph1d}
T {ph1d low before ph2 may
rise} 230 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -700 0 0 {name=l57 sig_type=std_logic lab=q3}
T {gap after ph1d falls} 430 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -700 0 0 {name=l59 sig_type=std_logic lab=sd}
T {step low before ph2 may
rise, blocks runts} 630 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 -820 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -700 0 1 {name=l61 sig_type=std_logic lab=vss}
T {ph2 predriver} 790 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 -760 0 0 {name=l62 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 960 -780 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -760 0 1 {name=l64 sig_type=std_logic lab=r2}
T {90 kOhm into XCD2 and the
restoring gate, sets the ph2d
lag} 920 -870 0 0 0.15 0.15 {}
T {20 fF} 1070 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 -760 0 0 {name=l65 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1180 -820 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -700 0 1 {name=l67 sig_type=std_logic lab=vss}
T {restores the RC edge} 1190 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1360 -920 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -920 0 0 {name=l69 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1360 -820 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -870 0 1 {name=l71 sig_type=std_logic lab=b2a}
T {series pull-up of the NOR} 1370 -990 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1360 -700 0 1 {name=l72 sig_type=std_logic lab=vss}
T {ph2d is ph2 or its
delayed copy} 1370 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1560 -700 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -700 0 0 {name=l74 sig_type=std_logic lab=n2}
T {ph2d is ph2 or its
delayed copy} 1570 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1240 -760 0 0 {name=l75 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1700 -780 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 -760 0 1 {name=l77 sig_type=std_logic lab=r4}
T {300 kOhm into XCD4, holds step
off after ph2d falls} 1660 -870 0 0 0.15 0.15 {}
T {20 fF} 1810 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -760 0 0 {name=l78 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 1920 -820 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -700 0 1 {name=l80 sig_type=std_logic lab=vss}
T {restores the RC edge} 1930 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 -760 0 1 {name=l81 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} -700 -400 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 280 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 -220 0 0 {name=l85 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l87 sig_type=std_logic lab=a5a}
C {devices/lab_pin.sym} -40 -120 0 0 {name=l88 sig_type=std_logic lab=ph2d}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l90 sig_type=std_logic lab=a5b}
C {devices/lab_pin.sym} -40 -20 0 0 {name=l91 sig_type=std_logic lab=q4}
T {series pull-up of the NOR} 30 -290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 100 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 100 0 0 {name=l93 sig_type=std_logic lab=ckb}
T {step gate, NOR of ckb,
ph2d and its delayed
copy} 30 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 100 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 100 0 0 {name=l95 sig_type=std_logic lab=ph2d}
T {ph2d low before step
rises} 230 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 100 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 100 0 0 {name=l97 sig_type=std_logic lab=q4}
T {gap after ph2d falls} 430 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 -20 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 100 0 1 {name=l99 sig_type=std_logic lab=vss}
T {step predriver} 590 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 40 0 0 {name=l100 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 760 20 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 40 0 1 {name=l102 sig_type=std_logic lab=r5}
T {480 kOhm into XCD5, the
controller's time after step} 720 -70 0 0 0.15 0.15 {}
T {45 fF} 870 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 40 0 0 {name=l103 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 980 -20 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 100 0 1 {name=l105 sig_type=std_logic lab=vss}
T {restores the RC edge} 990 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1160 -20 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -20 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 100 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 200 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 40 0 0 {name=l110 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 1340 -20 0 0 {name=l111 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l112 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1400 150 0 1 {name=l113 sig_type=std_logic lab=s5a}
T {parallel pull-up of the
NAND
sd is step and its delayed
copy, so it falls with
step} 1130 220 0 0 0.15 0.15 {}
T {series pull-down of the
NAND} 1430 230 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -20 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l115 sig_type=std_logic lab=vss}
T {sd for the ph2 gate} 1630 140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l116 sig_type=std_logic lab=sdb}
C {devices/lab_pin.sym} 1720 40 0 1 {name=l117 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} -380 -820 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -700 0 1 {name=l119 sig_type=std_logic lab=vss}
T {input buffer} -370 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -180 -820 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -700 0 1 {name=l121 sig_type=std_logic lab=vss}
T {true clock} -170 -660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -320 -760 0 0 {name=l122 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -100 -760 0 1 {name=l123 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2300 -2000 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 -1720 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -1930 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -1810 0 1 {name=l127 sig_type=std_logic lab=vss}
T {drives 200 fF in 2 ns at
ss_cold} 2730 -1770 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2620 -1870 0 0 {name=l128 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2300 -1670 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 -1390 0 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 -1600 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2500 -1480 0 1 {name=l132 sig_type=std_logic lab=vss}
T {ph1b predriver} 2510 -1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2400 -1540 0 0 {name=l133 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2720 -1600 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -1480 0 1 {name=l135 sig_type=std_logic lab=vss}
T {lighter ph1b load} 2730 -1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2560 -1540 0 0 {name=l136 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 2300 -1340 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 -1060 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -1270 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -1150 0 1 {name=l140 sig_type=std_logic lab=vss}
T {drives 200 fF in 2 ns at
ss_cold} 2730 -1110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2620 -1210 0 0 {name=l141 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 2300 -1010 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 -730 0 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -940 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -820 0 1 {name=l145 sig_type=std_logic lab=vss}
T {drives 200 fF in 2 ns at
ss_cold} 2730 -780 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2620 -880 0 0 {name=l146 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2300 -680 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 -400 0 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 -610 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2500 -490 0 1 {name=l150 sig_type=std_logic lab=vss}
T {ph2b predriver} 2510 -450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2400 -550 0 0 {name=l151 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2720 -610 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -490 0 1 {name=l153 sig_type=std_logic lab=vss}
T {lighter ph2b load} 2730 -450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2560 -550 0 0 {name=l154 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 2300 -350 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 -70 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -280 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -160 0 1 {name=l158 sig_type=std_logic lab=vss}
T {drives 200 fF in 2 ns at
ss_cold} 2730 -120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2620 -220 0 0 {name=l159 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 2300 -20 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 260 0 0 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 50 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l163 sig_type=std_logic lab=vss}
T {light load, a bridge input} 2730 210 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2620 110 0 0 {name=l164 sig_type=std_logic lab=x5}
N -800 -2000 -700 -2000 {lab=vdd}
N -800 280 -700 280 {lab=vss}
N -700 -2000 20 -2000 {lab=vdd}
N 20 -2000 580 -2000 {lab=vdd}
N 580 -2000 980 -2000 {lab=vdd}
N 980 -2000 1160 -2000 {lab=vdd}
N 1160 -2000 1720 -2000 {lab=vdd}
N 1720 -2000 2200 -2000 {lab=vdd}
N -700 -1400 20 -1400 {lab=vss}
N 20 -1400 220 -1400 {lab=vss}
N 220 -1400 420 -1400 {lab=vss}
N 420 -1400 580 -1400 {lab=vss}
N 580 -1400 860 -1400 {lab=vss}
N 860 -1400 980 -1400 {lab=vss}
N 980 -1400 1160 -1400 {lab=vss}
N 1160 -1400 1360 -1400 {lab=vss}
N 1360 -1400 1600 -1400 {lab=vss}
N 1600 -1400 1720 -1400 {lab=vss}
N 1720 -1400 2200 -1400 {lab=vss}
N 20 -2000 20 -1850 {lab=vdd}
N -40 -1820 -20 -1820 {lab=ckb}
N 20 -1790 20 -1770 {lab=a1a}
N 20 -1770 20 -1750 {lab=a1a}
N -40 -1720 -20 -1720 {lab=ph2d}
N 20 -1690 20 -1670 {lab=a1b}
N 20 -1670 20 -1650 {lab=a1b}
N -40 -1620 -20 -1620 {lab=sdb}
N 20 -1590 20 -1560 {lab=n1}
N 20 -1470 20 -1400 {lab=vss}
N 20 -1560 20 -1530 {lab=n1}
N -40 -1500 -20 -1500 {lab=ckb}
N 220 -1470 220 -1400 {lab=vss}
N 220 -1560 220 -1530 {lab=n1}
N 160 -1500 180 -1500 {lab=ph2d}
N 420 -1470 420 -1400 {lab=vss}
N 420 -1560 420 -1530 {lab=n1}
N 360 -1500 380 -1500 {lab=sdb}
N 20 -1560 220 -1560 {lab=n1}
N 220 -1560 420 -1560 {lab=n1}
N 580 -2000 580 -1650 {lab=vdd}
N 580 -1470 580 -1400 {lab=vss}
N 540 -1620 540 -1560 {lab=n1}
N 540 -1560 540 -1500 {lab=n1}
N 580 -1590 580 -1560 {lab=x1}
N 580 -1560 580 -1530 {lab=x1}
N 420 -1560 480 -1560 {lab=n1}
N 480 -1560 540 -1560 {lab=n1}
N 790 -1560 860 -1560 {lab=r1}
N 860 -1560 860 -1530 {lab=r1}
N 860 -1470 860 -1400 {lab=vss}
N 580 -1560 640 -1560 {lab=x1}
N 640 -1560 730 -1560 {lab=x1}
N 980 -2000 980 -1650 {lab=vdd}
N 980 -1470 980 -1400 {lab=vss}
N 940 -1620 940 -1560 {lab=r1}
N 940 -1560 940 -1500 {lab=r1}
N 980 -1590 980 -1560 {lab=q1}
N 980 -1560 980 -1530 {lab=q1}
N 860 -1560 940 -1560 {lab=r1}
N 1160 -2000 1160 -1750 {lab=vdd}
N 1100 -1720 1120 -1720 {lab=n1}
N 1160 -1690 1160 -1670 {lab=b1a}
N 1160 -1670 1160 -1650 {lab=b1a}
N 1160 -1590 1160 -1560 {lab=pd1}
N 1160 -1470 1160 -1400 {lab=vss}
N 1160 -1560 1160 -1530 {lab=pd1}
N 1120 -1620 1120 -1560 {lab=q1}
N 1120 -1560 1120 -1500 {lab=q1}
N 1360 -1470 1360 -1400 {lab=vss}
N 1360 -1560 1360 -1530 {lab=pd1}
N 1300 -1500 1320 -1500 {lab=n1}
N 1160 -1560 1360 -1560 {lab=pd1}
N 980 -1560 1040 -1560 {lab=q1}
N 1040 -1560 1120 -1560 {lab=q1}
N 1530 -1560 1600 -1560 {lab=r3}
N 1600 -1560 1600 -1530 {lab=r3}
N 1600 -1470 1600 -1400 {lab=vss}
N 1360 -1560 1420 -1560 {lab=pd1}
N 1420 -1560 1470 -1560 {lab=pd1}
N 1720 -2000 1720 -1650 {lab=vdd}
N 1720 -1470 1720 -1400 {lab=vss}
N 1680 -1620 1680 -1560 {lab=r3}
N 1680 -1560 1680 -1500 {lab=r3}
N 1720 -1590 1720 -1560 {lab=q3}
N 1720 -1560 1720 -1530 {lab=q3}
N 1600 -1560 1680 -1560 {lab=r3}
N 1720 -1560 1820 -1560 {lab=q3}
N -700 -1200 -380 -1200 {lab=vdd}
N -380 -1200 -180 -1200 {lab=vdd}
N -180 -1200 20 -1200 {lab=vdd}
N 20 -1200 780 -1200 {lab=vdd}
N 780 -1200 1180 -1200 {lab=vdd}
N 1180 -1200 1360 -1200 {lab=vdd}
N 1360 -1200 1920 -1200 {lab=vdd}
N 1920 -1200 2200 -1200 {lab=vdd}
N -700 -600 -380 -600 {lab=vss}
N -380 -600 -180 -600 {lab=vss}
N -180 -600 20 -600 {lab=vss}
N 20 -600 220 -600 {lab=vss}
N 220 -600 420 -600 {lab=vss}
N 420 -600 620 -600 {lab=vss}
N 620 -600 780 -600 {lab=vss}
N 780 -600 1060 -600 {lab=vss}
N 1060 -600 1180 -600 {lab=vss}
N 1180 -600 1360 -600 {lab=vss}
N 1360 -600 1560 -600 {lab=vss}
N 1560 -600 1800 -600 {lab=vss}
N 1800 -600 1920 -600 {lab=vss}
N 1920 -600 2200 -600 {lab=vss}
N 20 -1200 20 -1150 {lab=vdd}
N -40 -1120 -20 -1120 {lab=ck}
N 20 -1090 20 -1070 {lab=a2a}
N 20 -1070 20 -1050 {lab=a2a}
N -40 -1020 -20 -1020 {lab=ph1d}
N 20 -990 20 -970 {lab=a2b}
N 20 -970 20 -950 {lab=a2b}
N -40 -920 -20 -920 {lab=q3}
N 20 -890 20 -870 {lab=a2c}
N 20 -870 20 -850 {lab=a2c}
N -40 -820 -20 -820 {lab=sd}
N 20 -790 20 -760 {lab=n2}
N 20 -670 20 -600 {lab=vss}
N 20 -760 20 -730 {lab=n2}
N -40 -700 -20 -700 {lab=ck}
N 220 -670 220 -600 {lab=vss}
N 220 -760 220 -730 {lab=n2}
N 160 -700 180 -700 {lab=ph1d}
N 420 -670 420 -600 {lab=vss}
N 420 -760 420 -730 {lab=n2}
N 360 -700 380 -700 {lab=q3}
N 620 -670 620 -600 {lab=vss}
N 620 -760 620 -730 {lab=n2}
N 560 -700 580 -700 {lab=sd}
N 20 -760 220 -760 {lab=n2}
N 220 -760 420 -760 {lab=n2}
N 420 -760 620 -760 {lab=n2}
N 780 -1200 780 -850 {lab=vdd}
N 780 -670 780 -600 {lab=vss}
N 740 -820 740 -760 {lab=n2}
N 740 -760 740 -700 {lab=n2}
N 780 -790 780 -760 {lab=x2}
N 780 -760 780 -730 {lab=x2}
N 620 -760 680 -760 {lab=n2}
N 680 -760 740 -760 {lab=n2}
N 990 -760 1060 -760 {lab=r2}
N 1060 -760 1060 -730 {lab=r2}
N 1060 -670 1060 -600 {lab=vss}
N 780 -760 840 -760 {lab=x2}
N 840 -760 930 -760 {lab=x2}
N 1180 -1200 1180 -850 {lab=vdd}
N 1180 -670 1180 -600 {lab=vss}
N 1140 -820 1140 -760 {lab=r2}
N 1140 -760 1140 -700 {lab=r2}
N 1180 -790 1180 -760 {lab=q2}
N 1180 -760 1180 -730 {lab=q2}
N 1060 -760 1140 -760 {lab=r2}
N 1360 -1200 1360 -950 {lab=vdd}
N 1300 -920 1320 -920 {lab=n2}
N 1360 -890 1360 -870 {lab=b2a}
N 1360 -870 1360 -850 {lab=b2a}
N 1360 -790 1360 -760 {lab=pd2}
N 1360 -670 1360 -600 {lab=vss}
N 1360 -760 1360 -730 {lab=pd2}
N 1320 -820 1320 -760 {lab=q2}
N 1320 -760 1320 -700 {lab=q2}
N 1560 -670 1560 -600 {lab=vss}
N 1560 -760 1560 -730 {lab=pd2}
N 1500 -700 1520 -700 {lab=n2}
N 1360 -760 1560 -760 {lab=pd2}
N 1180 -760 1240 -760 {lab=q2}
N 1240 -760 1320 -760 {lab=q2}
N 1730 -760 1800 -760 {lab=r4}
N 1800 -760 1800 -730 {lab=r4}
N 1800 -670 1800 -600 {lab=vss}
N 1560 -760 1620 -760 {lab=pd2}
N 1620 -760 1670 -760 {lab=pd2}
N 1920 -1200 1920 -850 {lab=vdd}
N 1920 -670 1920 -600 {lab=vss}
N 1880 -820 1880 -760 {lab=r4}
N 1880 -760 1880 -700 {lab=r4}
N 1920 -790 1920 -760 {lab=q4}
N 1920 -760 1920 -730 {lab=q4}
N 1800 -760 1880 -760 {lab=r4}
N 1920 -760 2020 -760 {lab=q4}
N -700 -400 20 -400 {lab=vdd}
N 20 -400 580 -400 {lab=vdd}
N 580 -400 980 -400 {lab=vdd}
N 980 -400 1160 -400 {lab=vdd}
N 1160 -400 1400 -400 {lab=vdd}
N 1400 -400 1620 -400 {lab=vdd}
N 1620 -400 2200 -400 {lab=vdd}
N -700 280 20 280 {lab=vss}
N 20 280 220 280 {lab=vss}
N 220 280 420 280 {lab=vss}
N 420 280 580 280 {lab=vss}
N 580 280 860 280 {lab=vss}
N 860 280 980 280 {lab=vss}
N 980 280 1400 280 {lab=vss}
N 1400 280 1620 280 {lab=vss}
N 1620 280 2200 280 {lab=vss}
N 20 -400 20 -250 {lab=vdd}
N -40 -220 -20 -220 {lab=ckb}
N 20 -190 20 -170 {lab=a5a}
N 20 -170 20 -150 {lab=a5a}
N -40 -120 -20 -120 {lab=ph2d}
N 20 -90 20 -70 {lab=a5b}
N 20 -70 20 -50 {lab=a5b}
N -40 -20 -20 -20 {lab=q4}
N 20 10 20 40 {lab=n5}
N 20 130 20 280 {lab=vss}
N 20 40 20 70 {lab=n5}
N -40 100 -20 100 {lab=ckb}
N 220 130 220 280 {lab=vss}
N 220 40 220 70 {lab=n5}
N 160 100 180 100 {lab=ph2d}
N 420 130 420 280 {lab=vss}
N 420 40 420 70 {lab=n5}
N 360 100 380 100 {lab=q4}
N 20 40 220 40 {lab=n5}
N 220 40 420 40 {lab=n5}
N 580 -400 580 -50 {lab=vdd}
N 580 130 580 280 {lab=vss}
N 540 -20 540 40 {lab=n5}
N 540 40 540 100 {lab=n5}
N 580 10 580 40 {lab=x5}
N 580 40 580 70 {lab=x5}
N 420 40 480 40 {lab=n5}
N 480 40 540 40 {lab=n5}
N 790 40 860 40 {lab=r5}
N 860 40 860 70 {lab=r5}
N 860 130 860 280 {lab=vss}
N 580 40 640 40 {lab=x5}
N 640 40 730 40 {lab=x5}
N 980 -400 980 -50 {lab=vdd}
N 980 130 980 280 {lab=vss}
N 940 -20 940 40 {lab=r5}
N 940 40 940 100 {lab=r5}
N 980 10 980 40 {lab=q5}
N 980 40 980 70 {lab=q5}
N 860 40 940 40 {lab=r5}
N 1160 -400 1160 -50 {lab=vdd}
N 1400 -400 1400 -50 {lab=vdd}
N 980 40 1040 40 {lab=q5}
N 1040 40 1120 40 {lab=q5}
N 1120 -20 1120 40 {lab=q5}
N 1120 40 1120 200 {lab=q5}
N 1120 200 1360 200 {lab=q5}
N 1340 -20 1360 -20 {lab=n5}
N 1340 100 1360 100 {lab=n5}
N 1160 10 1160 40 {lab=sdb}
N 1160 40 1400 40 {lab=sdb}
N 1400 10 1400 40 {lab=sdb}
N 1400 40 1400 70 {lab=sdb}
N 1400 130 1400 150 {lab=s5a}
N 1400 150 1400 170 {lab=s5a}
N 1400 230 1400 280 {lab=vss}
N 1620 -400 1620 -50 {lab=vdd}
N 1620 130 1620 280 {lab=vss}
N 1580 -20 1580 40 {lab=sdb}
N 1580 40 1580 100 {lab=sdb}
N 1620 10 1620 40 {lab=sd}
N 1620 40 1620 70 {lab=sd}
N 1400 40 1480 40 {lab=sdb}
N 1480 40 1580 40 {lab=sdb}
N 1620 40 1720 40 {lab=sd}
N -380 -1200 -380 -850 {lab=vdd}
N -380 -670 -380 -600 {lab=vss}
N -420 -820 -420 -760 {lab=clka}
N -420 -760 -420 -700 {lab=clka}
N -380 -790 -380 -760 {lab=ckb}
N -380 -760 -380 -730 {lab=ckb}
N -800 -760 -420 -760 {lab=clka}
N -180 -1200 -180 -850 {lab=vdd}
N -180 -670 -180 -600 {lab=vss}
N -220 -820 -220 -760 {lab=ckb}
N -220 -760 -220 -700 {lab=ckb}
N -180 -790 -180 -760 {lab=ck}
N -180 -760 -180 -730 {lab=ck}
N -380 -760 -320 -760 {lab=ckb}
N -320 -760 -220 -760 {lab=ckb}
N -180 -760 -100 -760 {lab=ck}
N 2300 -2000 2720 -2000 {lab=vdd}
N 2720 -2000 3140 -2000 {lab=vdd}
N 2300 -1720 2720 -1720 {lab=vss}
N 2720 -1720 3040 -1720 {lab=vss}
N 3040 -1720 3140 -1720 {lab=vss}
N 2720 -2000 2720 -1960 {lab=vdd}
N 2720 -1780 2720 -1720 {lab=vss}
N 2680 -1930 2680 -1870 {lab=x1}
N 2680 -1870 2680 -1810 {lab=x1}
N 2720 -1900 2720 -1870 {lab=ph1}
N 2720 -1870 2720 -1840 {lab=ph1}
N 2620 -1870 2680 -1870 {lab=x1}
N 2720 -1870 3040 -1870 {lab=ph1}
N 3040 -1870 3200 -1870 {lab=ph1}
N 3040 -1810 3040 -1720 {lab=vss}
N 2300 -1670 2500 -1670 {lab=vdd}
N 2500 -1670 2720 -1670 {lab=vdd}
N 2720 -1670 3140 -1670 {lab=vdd}
N 2300 -1390 2500 -1390 {lab=vss}
N 2500 -1390 2720 -1390 {lab=vss}
N 2720 -1390 3040 -1390 {lab=vss}
N 3040 -1390 3140 -1390 {lab=vss}
N 2500 -1670 2500 -1630 {lab=vdd}
N 2500 -1450 2500 -1390 {lab=vss}
N 2460 -1600 2460 -1540 {lab=x1}
N 2460 -1540 2460 -1480 {lab=x1}
N 2500 -1570 2500 -1540 {lab=y1}
N 2500 -1540 2500 -1510 {lab=y1}
N 2400 -1540 2460 -1540 {lab=x1}
N 2720 -1670 2720 -1630 {lab=vdd}
N 2720 -1450 2720 -1390 {lab=vss}
N 2680 -1600 2680 -1540 {lab=y1}
N 2680 -1540 2680 -1480 {lab=y1}
N 2720 -1570 2720 -1540 {lab=ph1b}
N 2720 -1540 2720 -1510 {lab=ph1b}
N 2500 -1540 2560 -1540 {lab=y1}
N 2560 -1540 2680 -1540 {lab=y1}
N 2720 -1540 3040 -1540 {lab=ph1b}
N 3040 -1540 3200 -1540 {lab=ph1b}
N 3040 -1480 3040 -1390 {lab=vss}
N 2300 -1340 2720 -1340 {lab=vdd}
N 2720 -1340 3140 -1340 {lab=vdd}
N 2300 -1060 2720 -1060 {lab=vss}
N 2720 -1060 3040 -1060 {lab=vss}
N 3040 -1060 3140 -1060 {lab=vss}
N 2720 -1340 2720 -1300 {lab=vdd}
N 2720 -1120 2720 -1060 {lab=vss}
N 2680 -1270 2680 -1210 {lab=pd1}
N 2680 -1210 2680 -1150 {lab=pd1}
N 2720 -1240 2720 -1210 {lab=ph1d}
N 2720 -1210 2720 -1180 {lab=ph1d}
N 2620 -1210 2680 -1210 {lab=pd1}
N 2720 -1210 3040 -1210 {lab=ph1d}
N 3040 -1210 3200 -1210 {lab=ph1d}
N 3040 -1150 3040 -1060 {lab=vss}
N 2300 -1010 2720 -1010 {lab=vdd}
N 2720 -1010 3140 -1010 {lab=vdd}
N 2300 -730 2720 -730 {lab=vss}
N 2720 -730 3040 -730 {lab=vss}
N 3040 -730 3140 -730 {lab=vss}
N 2720 -1010 2720 -970 {lab=vdd}
N 2720 -790 2720 -730 {lab=vss}
N 2680 -940 2680 -880 {lab=x2}
N 2680 -880 2680 -820 {lab=x2}
N 2720 -910 2720 -880 {lab=ph2}
N 2720 -880 2720 -850 {lab=ph2}
N 2620 -880 2680 -880 {lab=x2}
N 2720 -880 3040 -880 {lab=ph2}
N 3040 -880 3200 -880 {lab=ph2}
N 3040 -820 3040 -730 {lab=vss}
N 2300 -680 2500 -680 {lab=vdd}
N 2500 -680 2720 -680 {lab=vdd}
N 2720 -680 3140 -680 {lab=vdd}
N 2300 -400 2500 -400 {lab=vss}
N 2500 -400 2720 -400 {lab=vss}
N 2720 -400 3040 -400 {lab=vss}
N 3040 -400 3140 -400 {lab=vss}
N 2500 -680 2500 -640 {lab=vdd}
N 2500 -460 2500 -400 {lab=vss}
N 2460 -610 2460 -550 {lab=x2}
N 2460 -550 2460 -490 {lab=x2}
N 2500 -580 2500 -550 {lab=y2}
N 2500 -550 2500 -520 {lab=y2}
N 2400 -550 2460 -550 {lab=x2}
N 2720 -680 2720 -640 {lab=vdd}
N 2720 -460 2720 -400 {lab=vss}
N 2680 -610 2680 -550 {lab=y2}
N 2680 -550 2680 -490 {lab=y2}
N 2720 -580 2720 -550 {lab=ph2b}
N 2720 -550 2720 -520 {lab=ph2b}
N 2500 -550 2560 -550 {lab=y2}
N 2560 -550 2680 -550 {lab=y2}
N 2720 -550 3040 -550 {lab=ph2b}
N 3040 -550 3200 -550 {lab=ph2b}
N 3040 -490 3040 -400 {lab=vss}
N 2300 -350 2720 -350 {lab=vdd}
N 2720 -350 3140 -350 {lab=vdd}
N 2300 -70 2720 -70 {lab=vss}
N 2720 -70 3040 -70 {lab=vss}
N 3040 -70 3140 -70 {lab=vss}
N 2720 -350 2720 -310 {lab=vdd}
N 2720 -130 2720 -70 {lab=vss}
N 2680 -280 2680 -220 {lab=pd2}
N 2680 -220 2680 -160 {lab=pd2}
N 2720 -250 2720 -220 {lab=ph2d}
N 2720 -220 2720 -190 {lab=ph2d}
N 2620 -220 2680 -220 {lab=pd2}
N 2720 -220 3040 -220 {lab=ph2d}
N 3040 -220 3200 -220 {lab=ph2d}
N 3040 -160 3040 -70 {lab=vss}
N 2300 -20 2720 -20 {lab=vdd}
N 2720 -20 3140 -20 {lab=vdd}
N 2300 260 2720 260 {lab=vss}
N 2720 260 3040 260 {lab=vss}
N 3040 260 3140 260 {lab=vss}
N 2720 -20 2720 20 {lab=vdd}
N 2720 200 2720 260 {lab=vss}
N 2680 50 2680 110 {lab=x5}
N 2680 110 2680 170 {lab=x5}
N 2720 80 2720 110 {lab=step}
N 2720 110 2720 140 {lab=step}
N 2620 110 2680 110 {lab=x5}
N 2720 110 3040 110 {lab=step}
N 3040 110 3200 110 {lab=step}
N 3040 170 3040 260 {lab=vss}
