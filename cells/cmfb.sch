v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB} -2020 -800 0 0 0.6 0.6 {}
T {Reference and phase buffers} -2020 -740 0 0 0.3 0.3 {}
T {Sense and switched capacitors, mirrored about cmc} -960 -740 0 0 0.3 0.3 {}
C {devices/iopin.sym} -2020 -640 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -2020 560 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -960 -380 0 0 {name=p2 lab=outp}
C {devices/ipin.sym} 960 -380 0 1 {name=p3 lab=outn}
C {devices/ipin.sym} -960 -480 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} 80 200 0 0 {name=p5 lab=cmc}
C {devices/ipin.sym} -2020 20 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} -1540 -50 0 0 {name=p7 lab=ph1}
C {devices/ipin.sym} -1740 -50 0 0 {name=p8 lab=ph1b}
C {devices/ipin.sym} -1140 -50 0 0 {name=p9 lab=ph2}
C {devices/ipin.sym} -1340 -50 0 0 {name=p10 lab=ph2b}
N -2020 -640 1000 -640 {lab=vdd}
N -2020 560 1000 560 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1860 100 0 0 {name=MR L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {100 nA reference, same
density as the OTA's
CM control device} -1960 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1840 100 0 0 {name=l1 sig_type=std_logic lab=vss}
N -1840 70 -1840 20 {lab=ib}
N -1880 100 -1880 20 {lab=ib}
N -1880 20 -1840 20 {lab=ib}
N -1940 20 -1880 20 {lab=ib}
N -2020 20 -1940 20 {lab=ib}
N -1840 130 -1840 560 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1940 100 0 0 {name=CR W=10 L=10 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {holds the
reference to vss} -2010 240 0 0 0.15 0.15 {}
N -1940 70 -1940 20 {lab=ib}
N -1940 130 -1940 560 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1680 -200 0 0 {name=MI1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ph1 buffer
from ph1b} -1690 -300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1660 -200 0 0 {name=l2 sig_type=std_logic lab=vdd}
N -1660 -230 -1660 -640 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1680 100 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ph1 buffer
from ph1b} -1690 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1660 100 0 0 {name=l3 sig_type=std_logic lab=vss}
N -1660 130 -1660 560 {lab=vss}
N -1660 -170 -1660 -50 {lab=s1}
N -1660 -50 -1660 70 {lab=s1}
N -1660 -50 -1620 -50 {lab=s1}
C {devices/lab_pin.sym} -1620 -50 0 0 {name=l4 sig_type=std_logic lab=s1}
N -1700 -200 -1700 -50 {lab=ph1b}
N -1700 -50 -1700 100 {lab=ph1b}
N -1740 -50 -1700 -50 {lab=ph1b}
C {sky130_fd_pr/pfet_01v8.sym} -1480 -200 0 0 {name=MI2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ph1b buffer
from ph1} -1490 -300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1460 -200 0 0 {name=l5 sig_type=std_logic lab=vdd}
N -1460 -230 -1460 -640 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1480 100 0 0 {name=MI2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ph1b buffer
from ph1} -1490 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1460 100 0 0 {name=l6 sig_type=std_logic lab=vss}
N -1460 130 -1460 560 {lab=vss}
N -1460 -170 -1460 -50 {lab=s1b}
N -1460 -50 -1460 70 {lab=s1b}
N -1460 -50 -1420 -50 {lab=s1b}
C {devices/lab_pin.sym} -1420 -50 0 0 {name=l7 sig_type=std_logic lab=s1b}
N -1500 -200 -1500 -50 {lab=ph1}
N -1500 -50 -1500 100 {lab=ph1}
N -1540 -50 -1500 -50 {lab=ph1}
C {sky130_fd_pr/pfet_01v8.sym} -1280 -200 0 0 {name=MI3P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ph2 buffer
from ph2b} -1290 -300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1260 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
N -1260 -230 -1260 -640 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1280 100 0 0 {name=MI3N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ph2 buffer
from ph2b} -1290 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1260 100 0 0 {name=l9 sig_type=std_logic lab=vss}
N -1260 130 -1260 560 {lab=vss}
N -1260 -170 -1260 -50 {lab=s2}
N -1260 -50 -1260 70 {lab=s2}
N -1260 -50 -1220 -50 {lab=s2}
C {devices/lab_pin.sym} -1220 -50 0 0 {name=l10 sig_type=std_logic lab=s2}
N -1300 -200 -1300 -50 {lab=ph2b}
N -1300 -50 -1300 100 {lab=ph2b}
N -1340 -50 -1300 -50 {lab=ph2b}
C {sky130_fd_pr/pfet_01v8.sym} -1080 -200 0 0 {name=MI4P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ph2b buffer
from ph2} -1090 -300 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1060 -200 0 0 {name=l11 sig_type=std_logic lab=vdd}
N -1060 -230 -1060 -640 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1080 100 0 0 {name=MI4N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ph2b buffer
from ph2} -1090 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1060 100 0 0 {name=l12 sig_type=std_logic lab=vss}
N -1060 130 -1060 560 {lab=vss}
N -1060 -170 -1060 -50 {lab=s2b}
N -1060 -50 -1060 70 {lab=s2b}
N -1060 -50 -1020 -50 {lab=s2b}
C {devices/lab_pin.sym} -1020 -50 0 0 {name=l13 sig_type=std_logic lab=s2b}
N -1100 -200 -1100 -50 {lab=ph2}
N -1100 -50 -1100 100 {lab=ph2}
N -1140 -50 -1100 -50 {lab=ph2}
N -960 -480 -600 -480 {lab=vcm}
N -600 -480 -520 -480 {lab=vcm}
N -520 -480 520 -480 {lab=vcm}
N 520 -480 600 -480 {lab=vcm}
C {devices/lab_pin.sym} 0 -480 3 0 {name=l14 sig_type=std_logic lab=vcm}
N -960 -380 -880 -380 {lab=outp}
N -880 -380 -880 -300 {lab=outp}
N -880 -300 -880 -240 {lab=outp}
N -880 -240 -880 170 {lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} -810 -320 1 0 {name=MOPN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {output in ph2,
0.4 to 1.4 V} -860 -420 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -810 -340 1 0 {name=l15 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -810 -300 3 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -810 -220 3 0 {name=MOPP L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PMOS half of
the output gate} -860 -180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -810 -200 3 0 {name=l17 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} -810 -240 1 1 {name=l18 sig_type=std_logic lab=vdd}
N -880 -300 -840 -300 {lab=outp}
N -880 -240 -840 -240 {lab=outp}
N -780 -300 -780 -240 {lab=ap}
N -780 -300 -600 -300 {lab=ap}
N -600 -300 -520 -300 {lab=ap}
N -520 -300 -440 -300 {lab=ap}
C {devices/lab_pin.sym} -520 -300 1 0 {name=l19 sig_type=std_logic lab=ap}
C {sky130_fd_pr/nfet_01v8.sym} -620 -400 2 1 {name=MAPN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {VCM in ph1, weak inversion
is enough for 50 fF} -780 -560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -640 -400 0 1 {name=l20 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -600 -400 0 0 {name=l21 sig_type=std_logic lab=vss}
N -600 -430 -600 -480 {lab=vcm}
N -600 -370 -600 -300 {lab=ap}
C {sky130_fd_pr/pfet_01v8.sym} -500 -400 0 1 {name=MAPP L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {PMOS half of
the VCM gate} -500 -560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -480 -400 0 0 {name=l22 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} -520 -400 0 1 {name=l23 sig_type=std_logic lab=vdd}
N -520 -430 -520 -480 {lab=vcm}
N -520 -370 -520 -300 {lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 -240 0 0 {name=CSP W=5 L=5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {50 fF
switched cap} -420 -220 0 0 0.15 0.15 {}
N -440 -300 -440 -270 {lab=ap}
N -440 -210 -440 -100 {lab=bp}
N -520 -100 -440 -100 {lab=bp}
N -440 -100 -330 -100 {lab=bp}
C {devices/lab_pin.sym} -440 -100 3 0 {name=l24 sig_type=std_logic lab=bp}
C {sky130_fd_pr/nfet_01v8.sym} -540 -40 0 0 {name=MBP L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {reference near
0.5 V, NMOS alone} -620 70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -560 -40 0 1 {name=l25 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -520 -40 0 0 {name=l26 sig_type=std_logic lab=vss}
N -520 -100 -520 -70 {lab=bp}
N -520 -10 -520 20 {lab=ib}
C {devices/lab_pin.sym} -520 20 0 1 {name=l27 sig_type=std_logic lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} -300 -80 3 0 {name=MCP L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {control node near
0.5 V, NMOS alone} -360 -20 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -300 -60 3 0 {name=l28 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -300 -100 1 1 {name=l29 sig_type=std_logic lab=vss}
N -270 -100 0 -100 {lab=cmc}
N 0 -100 270 -100 {lab=cmc}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 200 0 0 {name=CHP W=5 L=5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {50 fF sense cap, equal
to CSP for half the
error per cycle} -850 190 0 0 0.15 0.15 {}
N -880 230 -880 300 {lab=cmc}
N -880 300 0 300 {lab=cmc}
N 0 300 880 300 {lab=cmc}
N 0 -100 0 200 {lab=cmc}
N 0 200 0 300 {lab=cmc}
N 0 200 80 200 {lab=cmc}
N 0 300 0 370 {lab=cmc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CL W=7 L=7 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {100 fF divider, halves the
CM loop gain for margin
at 125 kHz} 30 410 0 0 0.15 0.15 {}
N 0 430 0 560 {lab=vss}
N 880 -380 960 -380 {lab=outn}
N 880 -380 880 -300 {lab=outn}
N 880 -300 880 -240 {lab=outn}
N 880 -240 880 170 {lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 810 -320 3 1 {name=MONN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matched to MOPN} 760 -420 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 810 -340 1 0 {name=l30 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 810 -300 3 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 810 -220 1 1 {name=MONP L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matched to MOPP} 760 -180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 810 -200 3 0 {name=l32 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 810 -240 1 1 {name=l33 sig_type=std_logic lab=vdd}
N 880 -300 840 -300 {lab=outn}
N 880 -240 840 -240 {lab=outn}
N 780 -300 780 -240 {lab=an}
N 780 -300 600 -300 {lab=an}
N 600 -300 520 -300 {lab=an}
N 520 -300 440 -300 {lab=an}
C {devices/lab_pin.sym} 520 -300 1 0 {name=l34 sig_type=std_logic lab=an}
C {sky130_fd_pr/nfet_01v8.sym} 620 -400 2 0 {name=MANN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matched to MAPN} 600 -560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l35 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 600 -400 0 1 {name=l36 sig_type=std_logic lab=vss}
N 600 -430 600 -480 {lab=vcm}
N 600 -370 600 -300 {lab=an}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MANP L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matched to MAPP} 420 -560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 -400 0 1 {name=l37 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l38 sig_type=std_logic lab=vdd}
N 520 -430 520 -480 {lab=vcm}
N 520 -370 520 -300 {lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -240 0 1 {name=CSN W=5 L=5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {matched to CSP} 350 -220 0 0 0.15 0.15 {}
N 440 -300 440 -270 {lab=an}
N 440 -210 440 -100 {lab=bn}
N 520 -100 440 -100 {lab=bn}
N 440 -100 330 -100 {lab=bn}
C {devices/lab_pin.sym} 440 -100 3 0 {name=l39 sig_type=std_logic lab=bn}
C {sky130_fd_pr/nfet_01v8.sym} 540 -40 0 1 {name=MBN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matched to MBP} 500 70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 560 -40 0 0 {name=l40 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l41 sig_type=std_logic lab=vss}
N 520 -100 520 -70 {lab=bn}
N 520 -10 520 20 {lab=ib}
C {devices/lab_pin.sym} 520 20 0 0 {name=l42 sig_type=std_logic lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 1 1 {name=MCN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matched to MCP} 260 -20 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 -60 3 0 {name=l43 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 300 -100 1 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 200 0 1 {name=CHN W=5 L=5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {matched to CHP} 790 190 0 0 0.15 0.15 {}
N 880 230 880 300 {lab=cmc}
