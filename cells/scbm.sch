v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {scbm: drawn by tools/mksch.py from cells/src/scbm.cir; edit that file} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -300 80 0 0 {name=p2 lab=ph1}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=ph1b}
C {devices/iopin.sym} -300 160 0 0 {name=p4 lab=ph2}
C {devices/iopin.sym} -300 200 0 0 {name=p5 lab=ph2b}
C {devices/iopin.sym} -300 240 0 0 {name=p6 lab=ib_ota}
C {devices/iopin.sym} -300 280 0 0 {name=p7 lab=ib_cmfb}
C {devices/iopin.sym} -300 320 0 0 {name=p8 lab=ib_cmp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {unit diode, 100 nA at IC near 0.1} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 L=1 W=128 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l4 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 400 0 0 1 {name=l5 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 440 30 0 0 {name=l6 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {16x the diode, so the resistor node sits near UT ln 16} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M3 L=4 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 30 0 0 {name=l8 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {100 nA into the diode, 25 nA a finger as every mirror here} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M4 L=4 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l12 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l13 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {mirror diode on the M2 side, matched to XM3} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=CVP W=30 L=30 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l16 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {holds the PMOS gates to vdd through supply edges} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CVN W=14 L=14 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l18 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l19 sig_type=std_logic lab=vss}
T {holds the NMOS gates to vss} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=CF W=40 L=40 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=l20 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 0 250 0 0 {name=l21 sig_type=std_logic lab=vss}
T {3.2 pF resistor node filter, six switched caps, keeps the step per phase near 15%} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MSA1 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 0 {name=l22 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 400 220 0 1 {name=l23 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 440 250 0 0 {name=l24 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 440 220 0 0 {name=l25 sig_type=std_logic lab=vss}
T {SA onto the resistor node in ph1, 0.1 V source, full drive} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MSA2 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 0 {name=l26 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 820 220 0 1 {name=l27 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 860 250 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 220 0 0 {name=l29 sig_type=std_logic lab=vss}
T {SA emptied in ph2} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=MSB1 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l30 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l31 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l32 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l33 sig_type=std_logic lab=vss}
T {SB onto the resistor node in ph2} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MSB2 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l34 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1660 220 0 1 {name=l35 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 220 0 0 {name=l37 sig_type=std_logic lab=vss}
T {SB emptied in ph1} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MDA L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l38 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 2080 220 0 1 {name=l39 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l40 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l41 sig_type=std_logic lab=vss}
T {half-size dummy takes back the charge of XMSA1} 2140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MDB L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l42 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} -20 440 0 1 {name=l43 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 20 470 0 0 {name=l44 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 20 440 0 0 {name=l45 sig_type=std_logic lab=vss}
T {half-size dummy takes back the charge of XMSB1} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 440 0 0 {name=CSA W=16.4 L=16.4 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 410 0 0 {name=l46 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 420 470 0 0 {name=l47 sig_type=std_logic lab=vss}
T {about 0.55 pF, one of two complementary switched caps, sets 250 nA at ib_ota} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 440 0 0 {name=CSB W=16.4 L=16.4 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 410 0 0 {name=l48 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 840 470 0 0 {name=l49 sig_type=std_logic lab=vss}
T {matched to XCSA} 880 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=MSU1 L=4 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l50 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 1240 440 0 1 {name=l51 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {one finger of the core current lifts sd once the core runs} 1300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=MSP1 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l54 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1660 440 0 1 {name=l55 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 440 0 0 {name=l57 sig_type=std_logic lab=vss}
T {empties the pump cap in ph1} 1720 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 440 0 0 {name=CSP W=1 L=1 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 410 0 0 {name=l58 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l59 sig_type=std_logic lab=vss}
T {2 fF pump, 3.6 nA out of sd at 1 MHz, scales with the clock as the core does} 2140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MSP2 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l60 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} -20 660 0 1 {name=l61 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 20 690 0 0 {name=l62 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 20 660 0 0 {name=l63 sig_type=std_logic lab=vss}
T {shares the pump cap with sd in ph2} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 660 0 0 {name=CSD W=2 L=2 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l64 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 420 690 0 0 {name=l65 sig_type=std_logic lab=vss}
T {8 fF keeps each pump step near 0.3 V, above the inverter threshold} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=MSIN L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 0 {name=l66 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 820 660 0 1 {name=l67 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 860 690 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 660 0 0 {name=l69 sig_type=std_logic lab=vss}
T {start detector inverter} 880 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 660 0 0 {name=MSIP L=0.15 W=0.42 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l70 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1240 660 0 1 {name=l71 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {start detector inverter} 1300 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=MSU3 L=1 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l74 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1660 660 0 1 {name=l75 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1700 690 0 0 {name=l76 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1700 660 0 0 {name=l77 sig_type=std_logic lab=vss}
T {start-up kick from the PMOS gate into the NMOS gate} 1720 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 660 0 0 {name=MOTA L=4 W=20 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 690 0 0 {name=l78 sig_type=std_logic lab=ib_ota}
C {devices/lab_pin.sym} 2080 660 0 1 {name=l79 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 660 0 0 {name=l81 sig_type=std_logic lab=vdd}
T {250 nA to the OTA} 2140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MCMFB L=4 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l82 sig_type=std_logic lab=ib_cmfb}
C {devices/lab_pin.sym} -20 880 0 1 {name=l83 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 20 850 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 880 0 0 {name=l85 sig_type=std_logic lab=vdd}
T {100 nA to the CMFB reference} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 880 0 0 {name=MCMP L=4 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 910 0 0 {name=l86 sig_type=std_logic lab=ib_cmp}
C {devices/lab_pin.sym} 400 880 0 1 {name=l87 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 440 850 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 880 0 0 {name=l89 sig_type=std_logic lab=vdd}
T {100 nA to the comparator} 460 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 880 0 0 {name=Cwirevs value=5f}
C {devices/lab_pin.sym} 840 850 0 0 {name=l90 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 840 910 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1260 880 0 0 {name=Cwirevp value=5f}
C {devices/lab_pin.sym} 1260 850 0 0 {name=l92 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1260 910 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1680 880 0 0 {name=Cwireota value=10f}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l94 sig_type=std_logic lab=ib_ota}
C {devices/lab_pin.sym} 1680 910 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2100 880 0 0 {name=Cwirecmfb value=10f}
C {devices/lab_pin.sym} 2100 850 0 0 {name=l96 sig_type=std_logic lab=ib_cmfb}
C {devices/lab_pin.sym} 2100 910 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1100 0 0 {name=Cwirecmp value=10f}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l98 sig_type=std_logic lab=ib_cmp}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l99 sig_type=std_logic lab=vss}
