v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB} -2200 -800 0 0 0.6 0.6 {}
T {Reference and phase buffers} -2200 -740 0 0 0.3 0.3 {}
T {Sense and switched capacitors, mirrored about cmc} -1140 -740 0 0 0.3 0.3 {}
C {devices/iopin.sym} -2200 -640 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -2200 740 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -1140 -380 0 0 {name=p2 lab=outp}
C {devices/ipin.sym} 1140 -380 0 1 {name=p3 lab=outn}
C {devices/ipin.sym} -1140 -480 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} 80 380 0 0 {name=p5 lab=cmc}
C {devices/ipin.sym} -2200 200 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} -1720 130 0 0 {name=p7 lab=ph1}
C {devices/ipin.sym} -1920 130 0 0 {name=p8 lab=ph1b}
C {devices/ipin.sym} -1320 130 0 0 {name=p9 lab=ph2}
C {devices/ipin.sym} -1520 130 0 0 {name=p10 lab=ph2b}
N -2200 -640 1180 -640 {lab=vdd}
N -2200 740 1180 740 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -2040 280 0 0 {name=MR L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {100 nA reference, same
density as the OTA's
CM control device} -2140 350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -2020 280 0 0 {name=l1 sig_type=std_logic lab=vss}
N -2020 250 -2020 200 {lab=ib}
N -2060 280 -2060 200 {lab=ib}
N -2060 200 -2020 200 {lab=ib}
N -2120 200 -2060 200 {lab=ib}
N -2200 200 -2120 200 {lab=ib}
N -2020 310 -2020 740 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2120 280 0 0 {name=CR W=10 L=10 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {holds the
reference to vss} -2190 420 0 0 0.15 0.15 {}
N -2120 250 -2120 200 {lab=ib}
N -2120 310 -2120 740 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1860 -20 0 0 {name=MI1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ph1 buffer
from ph1b} -1870 -120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1840 -20 0 0 {name=l2 sig_type=std_logic lab=vdd}
N -1840 -50 -1840 -640 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1860 280 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ph1 buffer
from ph1b} -1870 330 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1840 280 0 0 {name=l3 sig_type=std_logic lab=vss}
N -1840 310 -1840 740 {lab=vss}
N -1840 10 -1840 130 {lab=s1}
N -1840 130 -1840 250 {lab=s1}
N -1840 130 -1800 130 {lab=s1}
C {devices/lab_pin.sym} -1800 130 0 0 {name=l4 sig_type=std_logic lab=s1}
N -1880 -20 -1880 130 {lab=ph1b}
N -1880 130 -1880 280 {lab=ph1b}
N -1920 130 -1880 130 {lab=ph1b}
C {sky130_fd_pr/pfet_01v8.sym} -1660 -20 0 0 {name=MI2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ph1b buffer
from ph1} -1670 -120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1640 -20 0 0 {name=l5 sig_type=std_logic lab=vdd}
N -1640 -50 -1640 -640 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1660 280 0 0 {name=MI2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ph1b buffer
from ph1} -1670 330 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1640 280 0 0 {name=l6 sig_type=std_logic lab=vss}
N -1640 310 -1640 740 {lab=vss}
N -1640 10 -1640 130 {lab=s1b}
N -1640 130 -1640 250 {lab=s1b}
N -1640 130 -1600 130 {lab=s1b}
C {devices/lab_pin.sym} -1600 130 0 0 {name=l7 sig_type=std_logic lab=s1b}
N -1680 -20 -1680 130 {lab=ph1}
N -1680 130 -1680 280 {lab=ph1}
N -1720 130 -1680 130 {lab=ph1}
C {sky130_fd_pr/pfet_01v8.sym} -1460 -20 0 0 {name=MI3P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ph2 buffer
from ph2b} -1470 -120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1440 -20 0 0 {name=l8 sig_type=std_logic lab=vdd}
N -1440 -50 -1440 -640 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1460 280 0 0 {name=MI3N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ph2 buffer
from ph2b} -1470 330 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1440 280 0 0 {name=l9 sig_type=std_logic lab=vss}
N -1440 310 -1440 740 {lab=vss}
N -1440 10 -1440 130 {lab=s2}
N -1440 130 -1440 250 {lab=s2}
N -1440 130 -1400 130 {lab=s2}
C {devices/lab_pin.sym} -1400 130 0 0 {name=l10 sig_type=std_logic lab=s2}
N -1480 -20 -1480 130 {lab=ph2b}
N -1480 130 -1480 280 {lab=ph2b}
N -1520 130 -1480 130 {lab=ph2b}
C {sky130_fd_pr/pfet_01v8.sym} -1260 -20 0 0 {name=MI4P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ph2b buffer
from ph2} -1270 -120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1240 -20 0 0 {name=l11 sig_type=std_logic lab=vdd}
N -1240 -50 -1240 -640 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1260 280 0 0 {name=MI4N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ph2b buffer
from ph2} -1270 330 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1240 280 0 0 {name=l12 sig_type=std_logic lab=vss}
N -1240 310 -1240 740 {lab=vss}
N -1240 10 -1240 130 {lab=s2b}
N -1240 130 -1240 250 {lab=s2b}
N -1240 130 -1200 130 {lab=s2b}
C {devices/lab_pin.sym} -1200 130 0 0 {name=l13 sig_type=std_logic lab=s2b}
N -1280 -20 -1280 130 {lab=ph2}
N -1280 130 -1280 280 {lab=ph2}
N -1320 130 -1280 130 {lab=ph2}
N -1140 -480 -680 -480 {lab=vcm}
N -680 -480 -520 -480 {lab=vcm}
N -520 -480 520 -480 {lab=vcm}
N 520 -480 680 -480 {lab=vcm}
C {devices/lab_pin.sym} 0 -480 3 0 {name=l14 sig_type=std_logic lab=vcm}
N -1140 -380 -1060 -380 {lab=outp}
N -1060 -380 -1060 -300 {lab=outp}
N -1060 -300 -1060 -60 {lab=outp}
N -1060 -60 -1060 350 {lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} -990 -320 1 0 {name=MOPN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {output in ph2,
0.4 to 1.4 V} -1040 -420 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -990 -340 1 0 {name=l15 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -990 -300 3 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -990 -40 3 0 {name=MOPP L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PMOS half of
the output gate} -1040 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -990 -20 3 0 {name=l17 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} -990 -60 1 1 {name=l18 sig_type=std_logic lab=vdd}
N -1060 -300 -1020 -300 {lab=outp}
N -1060 -60 -1020 -60 {lab=outp}
N -960 -300 -960 -60 {lab=ap}
N -960 -300 -680 -300 {lab=ap}
N -680 -300 -520 -300 {lab=ap}
N -520 -300 -440 -300 {lab=ap}
C {devices/lab_pin.sym} -520 -300 1 0 {name=l19 sig_type=std_logic lab=ap}
C {sky130_fd_pr/nfet_01v8.sym} -700 -400 2 1 {name=MAPN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {VCM in ph1, weak inversion
is enough for 50 fF} -960 -560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -720 -400 0 1 {name=l20 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -680 -400 0 0 {name=l21 sig_type=std_logic lab=vss}
N -680 -430 -680 -480 {lab=vcm}
N -680 -370 -680 -300 {lab=ap}
C {sky130_fd_pr/pfet_01v8.sym} -500 -400 0 1 {name=MAPP L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PMOS half of
the VCM gate} -500 -560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -480 -400 0 0 {name=l22 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} -520 -400 0 1 {name=l23 sig_type=std_logic lab=vdd}
N -520 -430 -520 -480 {lab=vcm}
N -520 -370 -520 -300 {lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 -60 0 0 {name=CSP W=5 L=5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {50 fF
switched cap} -420 20 0 0 0.15 0.15 {}
N -440 -300 -440 -90 {lab=ap}
N -440 -30 -440 80 {lab=bp}
N -520 80 -440 80 {lab=bp}
N -440 80 -330 80 {lab=bp}
C {devices/lab_pin.sym} -440 80 3 0 {name=l24 sig_type=std_logic lab=bp}
C {sky130_fd_pr/nfet_01v8.sym} -540 140 0 0 {name=MBP L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {reference near
0.5 V, NMOS alone} -700 250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -560 140 0 1 {name=l25 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -520 140 0 0 {name=l26 sig_type=std_logic lab=vss}
N -520 80 -520 110 {lab=bp}
N -520 170 -520 200 {lab=ib}
C {devices/lab_pin.sym} -520 200 0 1 {name=l27 sig_type=std_logic lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 3 0 {name=MCP L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {control node near
0.5 V, NMOS alone} -360 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -300 120 3 0 {name=l28 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -300 80 1 1 {name=l29 sig_type=std_logic lab=vss}
N -270 80 0 80 {lab=cmc}
N 0 80 270 80 {lab=cmc}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1060 380 0 0 {name=CHP W=5 L=5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {50 fF sense cap, equal
to CSP for half the
error per cycle} -1030 460 0 0 0.15 0.15 {}
N -1060 410 -1060 480 {lab=cmc}
N -1060 480 0 480 {lab=cmc}
N 0 480 1060 480 {lab=cmc}
N 0 80 0 380 {lab=cmc}
N 0 380 0 480 {lab=cmc}
N 0 380 80 380 {lab=cmc}
N 0 480 0 550 {lab=cmc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 580 0 0 {name=CL W=7 L=7 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {100 fF divider, halves the
CM loop gain for margin
at 125 kHz} 30 650 0 0 0.15 0.15 {}
N 0 610 0 740 {lab=vss}
N 1060 -380 1140 -380 {lab=outn}
N 1060 -380 1060 -300 {lab=outn}
N 1060 -300 1060 -60 {lab=outn}
N 1060 -60 1060 350 {lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 990 -320 3 1 {name=MONN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matched to MOPN} 940 -420 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 990 -340 1 0 {name=l30 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 990 -300 3 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 990 -40 1 1 {name=MONP L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matched to MOPP} 940 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 990 -20 3 0 {name=l32 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 990 -60 1 1 {name=l33 sig_type=std_logic lab=vdd}
N 1060 -300 1020 -300 {lab=outn}
N 1060 -60 1020 -60 {lab=outn}
N 960 -300 960 -60 {lab=an}
N 960 -300 680 -300 {lab=an}
N 680 -300 520 -300 {lab=an}
N 520 -300 440 -300 {lab=an}
C {devices/lab_pin.sym} 520 -300 1 0 {name=l34 sig_type=std_logic lab=an}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 2 0 {name=MANN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matched to MAPN} 680 -560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l35 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 680 -400 0 1 {name=l36 sig_type=std_logic lab=vss}
N 680 -430 680 -480 {lab=vcm}
N 680 -370 680 -300 {lab=an}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MANP L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matched to MAPP} 420 -560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 -400 0 1 {name=l37 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l38 sig_type=std_logic lab=vdd}
N 520 -430 520 -480 {lab=vcm}
N 520 -370 520 -300 {lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -60 0 1 {name=CSN W=5 L=5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {matched to CSP} 310 20 0 0 0.15 0.15 {}
N 440 -300 440 -90 {lab=an}
N 440 -30 440 80 {lab=bn}
N 520 80 440 80 {lab=bn}
N 440 80 330 80 {lab=bn}
C {devices/lab_pin.sym} 440 80 3 0 {name=l39 sig_type=std_logic lab=bn}
C {sky130_fd_pr/nfet_01v8.sym} 540 140 0 1 {name=MBN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matched to MBP} 500 250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 560 140 0 0 {name=l40 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 520 140 0 1 {name=l41 sig_type=std_logic lab=vss}
N 520 80 520 110 {lab=bn}
N 520 170 520 200 {lab=ib}
C {devices/lab_pin.sym} 520 200 0 0 {name=l42 sig_type=std_logic lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 1 1 {name=MCN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matched to MCP} 260 160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 120 3 0 {name=l43 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 300 80 1 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 380 0 1 {name=CHN W=5 L=5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {matched to CHP} 970 460 0 0 0.15 0.15 {}
N 1060 410 1060 480 {lab=cmc}
