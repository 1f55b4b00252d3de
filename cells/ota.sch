v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA} -1580 -780 0 0 0.6 0.6 {}
T {Bias mirrors and CM control} -1580 -720 0 0 0.3 0.3 {}
T {Latch detector} -900 -720 0 0 0.3 0.3 {}
T {Input pair, loads and output stage, mirrored about the tail} -620 -720 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1580 -640 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -1580 560 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -290 -120 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} 290 -120 0 1 {name=p3 lab=inn}
C {devices/opin.sym} -700 -60 0 1 {name=p4 lab=outp}
C {devices/opin.sym} 700 -60 0 0 {name=p5 lab=outn}
C {devices/ipin.sym} -1080 360 0 0 {name=p6 lab=cmc}
C {devices/ipin.sym} -1580 280 0 0 {name=p7 lab=ib}
N -1580 -640 600 -640 {lab=vdd}
N -1580 560 600 560 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1380 360 0 0 {name=MB L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bias diode for 250 nA,
IC near 0.5} -1460 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1360 360 0 0 {name=l1 sig_type=std_logic lab=vss}
N -1360 330 -1360 280 {lab=ib}
N -1400 360 -1400 280 {lab=ib}
N -1400 280 -1360 280 {lab=ib}
N -1500 280 -1400 280 {lab=ib}
N -1580 280 -1500 280 {lab=ib}
N -1360 390 -1360 560 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1500 360 0 0 {name=CB W=10 L=10 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {holds the NMOS
bias gates to vss} -1570 470 0 0 0.15 0.15 {}
N -1500 330 -1500 280 {lab=ib}
N -1500 390 -1500 560 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1220 -440 0 0 {name=MPD L=10 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {load bias diode,
one third of a load} -1300 -560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1200 -440 0 0 {name=l2 sig_type=std_logic lab=vdd}
N -1200 -470 -1200 -640 {lab=vdd}
N -1200 -410 -1200 -380 {lab=pb}
N -1240 -440 -1240 -380 {lab=pb}
N -1240 -380 -1200 -380 {lab=pb}
N -1200 -380 -1200 0 {lab=pb}
N -1200 0 -1200 330 {lab=pb}
N -1200 0 -1160 0 {lab=pb}
C {devices/lab_pin.sym} -1160 0 0 0 {name=l3 sig_type=std_logic lab=pb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 -440 2 0 {name=CPB W=10 L=10 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {holds the load
gates to vdd} -1090 -560 0 0 0.15 0.15 {}
N -1100 -470 -1100 -640 {lab=vdd}
N -1100 -410 -1100 -380 {lab=pb}
N -1100 -380 -1200 -380 {lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} -1220 360 0 0 {name=MPB L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {250 nA into the
load bias diode} -1290 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1240 360 0 1 {name=l4 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -1200 360 0 0 {name=l5 sig_type=std_logic lab=vss}
N -1200 390 -1200 560 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -440 0 0 {name=MD L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mirror diode at 1:1, half the
current of a 1:2 mirror for
the same CM gain} -1040 -590 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -980 -440 0 0 {name=l6 sig_type=std_logic lab=vdd}
N -980 -470 -980 -640 {lab=vdd}
N -980 -410 -980 -380 {lab=cd}
N -1020 -440 -1020 -380 {lab=cd}
N -1020 -380 -980 -380 {lab=cd}
N -980 -380 -980 0 {lab=cd}
N -980 0 -980 330 {lab=cd}
N -980 0 -940 0 {lab=cd}
C {devices/lab_pin.sym} -940 0 0 0 {name=l7 sig_type=std_logic lab=cd}
C {sky130_fd_pr/nfet_01v8.sym} -1000 360 0 0 {name=MC L=2 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {CM control near 0.4 uA,
2.5x the CMFB
reference diode} -1060 410 0 0 0.15 0.15 {}
N -1080 360 -1020 360 {lab=cmc}
C {devices/lab_pin.sym} -980 360 0 0 {name=l8 sig_type=std_logic lab=vss}
N -980 390 -980 560 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -860 -440 0 0 {name=MKP L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {50 nA pull-up, an eighth
of the CM control current} -880 -590 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -880 -440 0 1 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -840 -440 0 0 {name=l10 sig_type=std_logic lab=vdd}
N -840 -470 -840 -640 {lab=vdd}
N -840 -410 -840 0 {lab=kick}
N -840 0 -840 330 {lab=kick}
N -840 0 -800 0 {lab=kick}
C {devices/lab_pin.sym} -800 0 0 0 {name=l11 sig_type=std_logic lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} -860 360 0 0 {name=MKN L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch detector, twice MC, low
while MC carries half its share:
the pull-up reaches 40 nA at
125 kHz, ss_cold, as does MC
with the drawn loads} -900 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -880 360 0 1 {name=l12 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} -840 360 0 0 {name=l13 sig_type=std_logic lab=vss}
N -840 390 -840 560 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -580 -440 0 1 {name=M6P L=0.5 W=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {3 uA output driver, weak
inversion for swing, short L
keeps its gate load off
the second pole} -720 -600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -600 -440 0 1 {name=l14 sig_type=std_logic lab=vdd}
N -600 -470 -600 -640 {lab=vdd}
N -560 -440 -560 -300 {lab=xp}
N -600 -410 -600 -60 {lab=outp}
N -600 -60 -600 330 {lab=outp}
N -600 -60 -700 -60 {lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} -340 -440 0 0 {name=MEP L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {CM share of the load,
1:1 with MD} -430 -560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -360 -440 0 1 {name=l15 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} -320 -440 0 0 {name=l16 sig_type=std_logic lab=vdd}
N -320 -470 -320 -640 {lab=vdd}
N -320 -410 -320 -300 {lab=xp}
N -320 -300 -320 330 {lab=xp}
C {sky130_fd_pr/pfet_01v8.sym} -180 -440 0 1 {name=MLP L=10 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.45 uA fixed load, less the
shifters' 0.25 uA so the CM
share keeps its part; 50 um2} -250 -600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -200 -440 0 1 {name=l17 sig_type=std_logic lab=vdd}
N -200 -470 -200 -640 {lab=vdd}
N -200 -410 -200 -300 {lab=xp}
N -200 -300 -200 -150 {lab=xp}
N -560 -300 -520 -300 {lab=xp}
N -520 -300 -400 -300 {lab=xp}
N -400 -300 -320 -300 {lab=xp}
N -320 -300 -200 -300 {lab=xp}
C {devices/lab_pin.sym} -200 -300 0 0 {name=l37 sig_type=std_logic lab=xp}
N -160 -440 0 -440 {lab=pb}
N 0 -440 160 -440 {lab=pb}
C {devices/lab_pin.sym} 0 -440 3 0 {name=l18 sig_type=std_logic lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} -540 -240 0 0 {name=MZAP L=0.5 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -380 -170 0 1 {name=MZBP L=0.5 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -520 -300 -520 -270 {lab=xp}
N -400 -300 -400 -200 {lab=xp}
N -520 -210 -520 -120 {lab=zp}
N -520 -120 -440 -120 {lab=zp}
N -440 -120 -400 -120 {lab=zp}
N -400 -140 -400 -120 {lab=zp}
C {devices/lab_pin.sym} -560 -240 0 0 {name=l50 sig_type=std_logic lab=vap}
C {devices/lab_pin.sym} -360 -170 0 1 {name=l51 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -520 -240 0 1 {name=l52 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l53 sig_type=std_logic lab=xp}
C {sky130_fd_pr/pfet_01v8.sym} -780 100 0 0 {name=MSAP L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -800 100 0 0 {name=l54 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -760 100 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -760 70 0 1 {name=l94 sig_type=std_logic lab=vdd}
N -760 130 -760 210 {lab=vap}
C {sky130_fd_pr/nfet_01v8.sym} -780 240 0 0 {name=MDAP L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -800 240 -800 190 {lab=vap}
N -800 190 -760 190 {lab=vap}
C {devices/lab_pin.sym} -800 190 0 1 {name=l90 sig_type=std_logic lab=vap}
C {devices/lab_pin.sym} -760 240 0 1 {name=l56 sig_type=std_logic lab=xp}
N -760 270 -760 300 {lab=xp}
C {devices/lab_pin.sym} -760 300 0 1 {name=l57 sig_type=std_logic lab=xp}
C {sky130_fd_pr/pfet_01v8.sym} -680 60 0 0 {name=MSBP L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -700 60 0 0 {name=l58 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -660 60 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -660 30 0 1 {name=l95 sig_type=std_logic lab=vdd}
N -660 90 -660 170 {lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} -680 200 0 0 {name=MDBP L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -700 200 -700 150 {lab=vbp}
N -700 150 -660 150 {lab=vbp}
C {devices/lab_pin.sym} -700 150 0 1 {name=l91 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -660 200 0 1 {name=l60 sig_type=std_logic lab=xp}
N -660 230 -660 260 {lab=zp}
C {devices/lab_pin.sym} -660 260 0 1 {name=l61 sig_type=std_logic lab=zp}
T {nulling pair, near 2.9/gm6 for the
reset load of the drawn intcap:
the gate of MZAP sits one diode
above xp and that of MZBP one
above zp, so a large step turns
one of them harder on} -545 -410 0 0 0.15 0.15 {}
T {level shifters at a fixed share of
the density of MZAP and MZBP, so
their conductance follows the
bias current as gm6 does. The
four NMOS of each side sit in
a p-well on xp, whose low Vt
leaves MSAP room at ff_hot} -815 -150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -440 -120 0 1 {name=l39 sig_type=std_logic lab=zp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 -90 0 0 {name=CCP W=13.5 L=13.5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.37 pF Miller cap,
5.4 V/us from the
2 uA tail, sets the
unity-feedback margin} -590 -40 0 0 0.15 0.15 {}
N -440 -60 -600 -60 {lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} -220 -120 0 0 {name=M1P L=3.75 W=10.8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {40 um2 for offset, W/L
near 3 for gm/ID near 20,
gate capacitance sets the
feedback factor} -300 -20 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -200 -120 0 0 {name=l20 sig_type=std_logic lab=tail}
N -240 -120 -290 -120 {lab=inp}
N -200 -90 -200 -40 {lab=tail}
N -200 -40 0 -40 {lab=tail}
N 0 -40 200 -40 {lab=tail}
N 200 -90 200 -40 {lab=tail}
N 0 -40 0 330 {lab=tail}
C {devices/lab_pin.sym} 0 -40 3 0 {name=l41 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -20 360 0 0 {name=MTAIL L=2 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {8x the diode for 2 uA,
weak inversion for 0.2 V
of headroom} -80 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -40 360 0 1 {name=l21 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 360 0 0 {name=l22 sig_type=std_logic lab=vss}
N 0 390 0 560 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -340 360 0 0 {name=MKA L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pulls the first stage
down when the outputs
latch at vss} -420 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -360 360 0 1 {name=l23 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} -320 360 0 0 {name=l24 sig_type=std_logic lab=vss}
N -320 390 -320 560 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -620 360 0 0 {name=M7P L=2 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
T {10x the diode gives 3 uA,
0.1 V saturation} -700 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -640 360 0 1 {name=l25 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -600 360 0 0 {name=l26 sig_type=std_logic lab=vss}
N -600 390 -600 560 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 -440 0 0 {name=MLN L=10 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matched to MLP} 130 -600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 -440 0 0 {name=l27 sig_type=std_logic lab=vdd}
N 200 -470 200 -640 {lab=vdd}
N 200 -410 200 -300 {lab=xn}
N 200 -300 200 -150 {lab=xn}
C {sky130_fd_pr/pfet_01v8.sym} 340 -440 0 1 {name=MEN L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matched to MEP} 300 -560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 360 -440 0 0 {name=l28 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 320 -470 320 -640 {lab=vdd}
N 320 -410 320 -300 {lab=xn}
N 320 -300 320 330 {lab=xn}
C {sky130_fd_pr/pfet_01v8.sym} 580 -440 0 0 {name=M6N L=0.5 W=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {matched to M6P} 560 -560 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 -440 0 0 {name=l30 sig_type=std_logic lab=vdd}
N 600 -470 600 -640 {lab=vdd}
N 560 -440 560 -300 {lab=xn}
N 600 -410 600 -60 {lab=outn}
N 600 -60 600 330 {lab=outn}
N 600 -60 700 -60 {lab=outn}
N 560 -300 520 -300 {lab=xn}
N 520 -300 400 -300 {lab=xn}
N 400 -300 320 -300 {lab=xn}
N 320 -300 200 -300 {lab=xn}
C {devices/lab_pin.sym} 200 -300 0 1 {name=l38 sig_type=std_logic lab=xn}
C {sky130_fd_pr/nfet_01v8.sym} 540 -240 0 1 {name=MZAN L=0.5 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -170 0 0 {name=MZBN L=0.5 W=2.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 -300 520 -270 {lab=xn}
N 400 -300 400 -200 {lab=xn}
N 520 -210 520 -120 {lab=zn}
N 520 -120 440 -120 {lab=zn}
N 440 -120 400 -120 {lab=zn}
N 400 -140 400 -120 {lab=zn}
C {devices/lab_pin.sym} 560 -240 0 1 {name=l62 sig_type=std_logic lab=van}
C {devices/lab_pin.sym} 360 -170 0 0 {name=l63 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 520 -240 0 0 {name=l64 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l65 sig_type=std_logic lab=xn}
C {sky130_fd_pr/pfet_01v8.sym} 840 100 0 1 {name=MSAN L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 100 0 1 {name=l66 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 100 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 70 0 0 {name=l96 sig_type=std_logic lab=vdd}
N 820 130 820 210 {lab=van}
C {sky130_fd_pr/nfet_01v8.sym} 840 240 0 1 {name=MDAN L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 860 240 860 190 {lab=van}
N 860 190 820 190 {lab=van}
C {devices/lab_pin.sym} 860 190 0 0 {name=l92 sig_type=std_logic lab=van}
C {devices/lab_pin.sym} 820 240 0 0 {name=l68 sig_type=std_logic lab=xn}
N 820 270 820 300 {lab=xn}
C {devices/lab_pin.sym} 820 300 0 0 {name=l69 sig_type=std_logic lab=xn}
C {sky130_fd_pr/pfet_01v8.sym} 740 60 0 1 {name=MSBN L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 60 0 1 {name=l70 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 720 60 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 30 0 0 {name=l97 sig_type=std_logic lab=vdd}
N 720 90 720 170 {lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 740 200 0 1 {name=MDBN L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 760 200 760 150 {lab=vbn}
N 760 150 720 150 {lab=vbn}
C {devices/lab_pin.sym} 760 150 0 0 {name=l93 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 200 0 0 {name=l72 sig_type=std_logic lab=xn}
N 720 230 720 260 {lab=zn}
C {devices/lab_pin.sym} 720 260 0 0 {name=l73 sig_type=std_logic lab=zn}
T {matched to MZAP, MZBP} 430 -400 0 0 0.15 0.15 {}
T {matched to the p side} 760 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l40 sig_type=std_logic lab=zn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -90 0 1 {name=CCN W=13.5 L=13.5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {matched to CCP} 470 -40 0 0 0.15 0.15 {}
N 440 -60 600 -60 {lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 220 -120 0 1 {name=M1N L=3.75 W=10.8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {matched to M1P} 210 -20 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 -120 0 1 {name=l32 sig_type=std_logic lab=tail}
N 240 -120 290 -120 {lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 340 360 0 1 {name=MKB L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matched to MKA} 300 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 360 360 0 0 {name=l33 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 320 360 0 1 {name=l34 sig_type=std_logic lab=vss}
N 320 390 320 560 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 360 0 1 {name=M7N L=2 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
T {matched to M7P} 580 410 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 640 360 0 0 {name=l35 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 600 360 0 1 {name=l36 sig_type=std_logic lab=vss}
N 600 390 600 560 {lab=vss}
