v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1500 -600 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -1500 400 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -1500 200 0 0 {name=p2 lab=ph1}
C {devices/ipin.sym} -1500 240 0 0 {name=p3 lab=ph1b}
C {devices/ipin.sym} -1500 280 0 0 {name=p4 lab=ph2}
C {devices/ipin.sym} -1500 320 0 0 {name=p5 lab=ph2b}
C {devices/opin.sym} 1800 -30 0 0 {name=p6 lab=ib_ota}
C {devices/opin.sym} 1800 -160 0 0 {name=p7 lab=ib_cmfb}
C {devices/opin.sym} 1800 -290 0 0 {name=p8 lab=ib_cmp}
T {Switched-capacitor beta multiplier} -1500 -900 0 0 0.6 0.6 {}
T {Weak-inversion beta multiplier whose resistor on vs is two capacitors switched on ph1 and ph2, so every current scales with the clock.} -1500 -820 0 0 0.3 0.3 {}
T {Every mirror is built from 25 nA fingers of W = 2 um, L = 4 um.} -1500 -780 0 0 0.3 0.3 {}
T {Start-up} -1460 -680 0 0 0.4 0.4 {}
T {Core} -640 -680 0 0 0.4 0.4 {}
T {Switched-capacitor resistor} 40 -100 0 0 0.4 0.4 {}
T {Output mirrors} 440 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -150 0 1 {name=M1 L=1 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=M2 L=1 W=128 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -400 -450 0 1 {name=M3 L=4 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -200 -450 0 0 {name=M4 L=4 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -420 2 0 {name=CVP W=30 L=30 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 150 0 0 {name=CVN W=14 L=14 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 100 0 0 {name=CF W=40 L=40 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 80 0 0 {name=MSA1 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 200 0 0 {name=MSA2 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 80 0 1 {name=MSB1 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 1 {name=MSB2 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=MDA L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 1 {name=MDB L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CSA W=16.4 L=16.4 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 200 0 1 {name=CSB W=16.4 L=16.4 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -450 0 1 {name=MSU1 L=4 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1240 100 0 0 {name=MSP1 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1060 60 0 0 {name=CSP W=1 L=1 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1240 -50 0 0 {name=MSP2 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1380 -100 0 1 {name=CSD W=2 L=2 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -900 -80 0 0 {name=MSIN L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -900 -200 0 0 {name=MSIP L=0.15 W=0.42 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -280 0 0 {name=MSU3 L=1 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -450 0 0 {name=MOTA L=4 W=20 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 -450 0 0 {name=MCMFB L=4 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 -450 0 0 {name=MCMP L=4 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/capa.sym} 1500 100 0 0 {name=Cwirevs value=5f}
C {devices/capa.sym} 240 -270 0 0 {name=Cwirevp value=5f}
C {devices/capa.sym} 1650 0 0 0 {name=Cwireota value=10f}
C {devices/capa.sym} 1650 -130 0 0 {name=Cwirecmfb value=10f}
C {devices/capa.sym} 1650 -260 0 0 {name=Cwirecmp value=10f}
C {devices/lab_pin.sym} -420 -450 0 0 {name=l1 sig_type=std_logic lab=vdd}
T {100 nA into the diode,
25 nA a finger
as every mirror here} -430 -424 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} -180 -450 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {mirror diode on the M2 side,
matched to XM3} -170 -424 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -420 -150 0 0 {name=l3 sig_type=std_logic lab=vss}
T {unit diode, 100 nA
at IC near 0.1} -430 -124 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l4 sig_type=std_logic lab=vss}
T {16x the diode, so the
resistor node sits
near UT ln 16} -170 -124 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l5 sig_type=std_logic lab=vn}
T {holds the PMOS gates
to vdd through
supply edges} 90 -500 0 0 0.15 0.15 {}
T {holds the NMOS gates
to vss} -480 210 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l6 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -1220 -450 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {one finger of the core
current lifts sd once
the core runs} -1230 -424 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} -1220 -300 0 0 {name=l8 sig_type=std_logic lab=sd}
T {8 fF keeps each
pump step near 0.3 V,
above the inverter
threshold} -1395 -40 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} -1220 -50 0 1 {name=l9 sig_type=std_logic lab=vss}
T {shares the pump cap
with sd in ph2} -1200 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1280 -50 0 0 {name=l10 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} -1220 30 0 0 {name=l11 sig_type=std_logic lab=sp}
T {2 fF pump, 3.6 nA out of sd
at 1 MHz, scales with the
clock as the core does} -1040 110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1220 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {empties the pump
cap in ph1} -1200 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -1280 100 0 0 {name=l13 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} -880 -200 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {start detector
inverter} -870 -174 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -880 -80 0 1 {name=l15 sig_type=std_logic lab=vss}
T {start detector
inverter} -870 -54 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -780 -140 0 0 {name=l16 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} -580 -280 0 1 {name=l17 sig_type=std_logic lab=vss}
T {start-up kick from
the PMOS gate into
the NMOS gate} -690 -230 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 -220 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 0 0 0 {name=l19 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 100 80 0 1 {name=l20 sig_type=std_logic lab=vss}
T {SA onto the resistor
node in ph1, 0.1 V
source, full drive} 120 250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 100 200 0 1 {name=l21 sig_type=std_logic lab=vss}
T {SA emptied in ph2} 120 330 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 40 80 0 0 {name=l22 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 40 200 0 0 {name=l23 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 200 140 0 0 {name=l24 sig_type=std_logic lab=sa}
T {about 0.55 pF, one of two
complementary switched caps,
sets 250 nA at ib_ota} 330 250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 80 0 1 {name=l25 sig_type=std_logic lab=vss}
T {half-size dummy takes
back the charge of XMSA1} 470 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 80 0 0 {name=l26 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 880 80 0 0 {name=l27 sig_type=std_logic lab=vss}
T {half-size dummy takes
back the charge of XMSB1} 760 150 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 940 80 0 1 {name=l28 sig_type=std_logic lab=ph2b}
T {matched to XCSA} 1040 250 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 80 0 0 {name=l29 sig_type=std_logic lab=vss}
T {SB onto the resistor
node in ph2} 1200 250 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l30 sig_type=std_logic lab=vss}
T {SB emptied in ph1} 1200 330 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l31 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l32 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1160 140 0 0 {name=l33 sig_type=std_logic lab=sb}
T {3.2 pF resistor node filter,
six switched caps, keeps the
step per phase near 15%} 1420 250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {250 nA to the OTA} 530 -520 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1650 50 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 -450 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {100 nA to the
CMFB reference} 770 -520 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1650 -80 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -450 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {100 nA to the
comparator} 1010 -520 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1650 -210 0 1 {name=l39 sig_type=std_logic lab=vss}
N -1500 200 -1460 200 {lab=ph1}
N -1500 240 -1460 240 {lab=ph1b}
N -1500 280 -1460 280 {lab=ph2}
N -1500 320 -1460 320 {lab=ph2b}
N -1500 -600 -1220 -600 {lab=vdd}
N -1220 -600 -880 -600 {lab=vdd}
N -880 -600 -420 -600 {lab=vdd}
N -420 -600 -180 -600 {lab=vdd}
N -180 -600 60 -600 {lab=vdd}
N 60 -600 520 -600 {lab=vdd}
N 520 -600 760 -600 {lab=vdd}
N 760 -600 1000 -600 {lab=vdd}
N -1500 400 -1380 400 {lab=vss}
N -1380 400 -1220 400 {lab=vss}
N -1220 400 -1060 400 {lab=vss}
N -1060 400 -880 400 {lab=vss}
N -880 400 -500 400 {lab=vss}
N -500 400 -420 400 {lab=vss}
N -420 400 100 400 {lab=vss}
N 100 400 300 400 {lab=vss}
N 300 400 1060 400 {lab=vss}
N 1060 400 1260 400 {lab=vss}
N 1260 400 1380 400 {lab=vss}
N 1380 400 1500 400 {lab=vss}
N -420 -600 -420 -480 {lab=vdd}
N -180 -600 -180 -480 {lab=vdd}
N -380 -450 -260 -450 {lab=vp}
N -260 -450 -220 -450 {lab=vp}
N -180 -420 -180 -370 {lab=vp}
N -180 -370 -180 -330 {lab=vp}
N -180 -330 -180 -180 {lab=vp}
N -260 -370 -180 -370 {lab=vp}
N -260 -450 -260 -370 {lab=vp}
N -420 -420 -420 -300 {lab=vn}
N -420 -300 -420 -250 {lab=vn}
N -420 -250 -420 -180 {lab=vn}
N -380 -150 -340 -150 {lab=vn}
N -340 -150 -220 -150 {lab=vn}
N -340 -250 -340 -150 {lab=vn}
N -420 -250 -340 -250 {lab=vn}
N -420 -120 -420 400 {lab=vss}
N -180 -120 -180 0 {lab=vs}
N 60 -600 60 -450 {lab=vdd}
N 60 -390 60 -330 {lab=vp}
N -500 -250 -500 120 {lab=vn}
N -500 180 -500 400 {lab=vss}
N -1140 -330 -580 -330 {lab=vp}
N -580 -330 -300 -330 {lab=vp}
N -300 -330 -180 -330 {lab=vp}
N -180 -330 60 -330 {lab=vp}
N 60 -330 240 -330 {lab=vp}
N 240 -330 460 -330 {lab=vp}
N 460 -330 700 -330 {lab=vp}
N 700 -330 940 -330 {lab=vp}
N -1220 -600 -1220 -480 {lab=vdd}
N -1180 -450 -1140 -450 {lab=vp}
N -1140 -450 -1140 -330 {lab=vp}
N -1220 -420 -1220 -300 {lab=sd}
N -1220 -300 -1220 -150 {lab=sd}
N -1220 -150 -1220 -80 {lab=sd}
N -1380 -150 -1220 -150 {lab=sd}
N -1380 -150 -1380 -130 {lab=sd}
N -1380 -70 -1380 400 {lab=vss}
N -1280 -50 -1260 -50 {lab=ph2}
N -1220 -20 -1220 30 {lab=sp}
N -1220 30 -1220 70 {lab=sp}
N -1220 30 -1060 30 {lab=sp}
N -1060 90 -1060 400 {lab=vss}
N -1280 100 -1260 100 {lab=ph1}
N -1220 130 -1220 400 {lab=vss}
N -880 -600 -880 -230 {lab=vdd}
N -880 -50 -880 400 {lab=vss}
N -920 -200 -920 -150 {lab=sd}
N -920 -150 -920 -80 {lab=sd}
N -1220 -150 -920 -150 {lab=sd}
N -880 -170 -880 -140 {lab=sx}
N -880 -140 -880 -110 {lab=sx}
N -880 -140 -780 -140 {lab=sx}
N -780 -140 -700 -140 {lab=sx}
N -700 -280 -700 -140 {lab=sx}
N -700 -280 -620 -280 {lab=sx}
N -580 -330 -580 -310 {lab=vp}
N -580 -250 -500 -250 {lab=vn}
N -500 -250 -420 -250 {lab=vn}
N 240 -330 240 -300 {lab=vp}
N 240 -240 240 -220 {lab=vss}
N -180 0 -100 0 {lab=vs}
N -100 0 100 0 {lab=vs}
N 100 0 520 0 {lab=vs}
N 520 0 880 0 {lab=vs}
N 880 0 1260 0 {lab=vs}
N 1260 0 1380 0 {lab=vs}
N 40 80 60 80 {lab=ph1}
N 40 200 60 200 {lab=ph2}
N 100 0 100 50 {lab=vs}
N 100 110 100 140 {lab=sa}
N 100 140 100 170 {lab=sa}
N 100 140 200 140 {lab=sa}
N 200 140 300 140 {lab=sa}
N 300 140 300 170 {lab=sa}
N 100 230 100 400 {lab=vss}
N 300 230 300 400 {lab=vss}
N 460 80 480 80 {lab=ph1b}
N 520 0 520 30 {lab=vs}
N 520 30 520 50 {lab=vs}
N 520 110 600 110 {lab=vs}
N 600 30 600 110 {lab=vs}
N 520 30 600 30 {lab=vs}
N 920 80 940 80 {lab=ph2b}
N 880 0 880 30 {lab=vs}
N 880 30 880 50 {lab=vs}
N 800 110 880 110 {lab=vs}
N 800 30 800 110 {lab=vs}
N 800 30 880 30 {lab=vs}
N 1060 230 1060 400 {lab=vss}
N 1300 80 1320 80 {lab=ph2}
N 1300 200 1320 200 {lab=ph1}
N 1260 0 1260 50 {lab=vs}
N 1260 110 1260 140 {lab=sb}
N 1260 140 1260 170 {lab=sb}
N 1060 140 1160 140 {lab=sb}
N 1160 140 1260 140 {lab=sb}
N 1060 140 1060 170 {lab=sb}
N 1260 230 1260 400 {lab=vss}
N 1380 0 1380 70 {lab=vs}
N 1380 130 1380 400 {lab=vss}
N 1380 0 1500 0 {lab=vs}
N 1500 0 1500 70 {lab=vs}
N 1500 130 1500 400 {lab=vss}
N 520 -600 520 -480 {lab=vdd}
N 460 -450 480 -450 {lab=vp}
N 460 -450 460 -330 {lab=vp}
N 520 -420 520 -30 {lab=ib_ota}
N 520 -30 1650 -30 {lab=ib_ota}
N 1650 -30 1800 -30 {lab=ib_ota}
N 1650 30 1650 50 {lab=vss}
N 760 -600 760 -480 {lab=vdd}
N 700 -450 720 -450 {lab=vp}
N 700 -450 700 -330 {lab=vp}
N 760 -420 760 -160 {lab=ib_cmfb}
N 760 -160 1650 -160 {lab=ib_cmfb}
N 1650 -160 1800 -160 {lab=ib_cmfb}
N 1650 -100 1650 -80 {lab=vss}
N 1000 -600 1000 -480 {lab=vdd}
N 940 -450 960 -450 {lab=vp}
N 940 -450 940 -330 {lab=vp}
N 1000 -420 1000 -290 {lab=ib_cmp}
N 1000 -290 1650 -290 {lab=ib_cmp}
N 1650 -290 1800 -290 {lab=ib_cmp}
N 1650 -230 1650 -210 {lab=vss}
