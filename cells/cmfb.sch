v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: drawn by tools/mksch.py from cells/src/cmfb.cir; edit that file} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -300 80 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -300 160 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -300 200 0 0 {name=p5 lab=cmc}
C {devices/iopin.sym} -300 240 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -300 280 0 0 {name=p7 lab=ph1}
C {devices/iopin.sym} -300 320 0 0 {name=p8 lab=ph1b}
C {devices/iopin.sym} -300 360 0 0 {name=p9 lab=ph2}
C {devices/iopin.sym} -300 400 0 0 {name=p10 lab=ph2b}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR L=2 W=1 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {100 nA reference, same density as the OTA's CM control device} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=CR W=10 L=10 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l4 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=vss}
T {holds the reference to vss} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MI1N L=0.15 W=0.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l6 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l7 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 860 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {ph1 buffer from ph1b} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MI1P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l10 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l11 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {ph1 buffer from ph1b} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MI2N L=0.15 W=0.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l14 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l15 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {ph1b buffer from ph1} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MI2P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l18 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l19 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {ph1b buffer from ph1} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MI3N L=0.15 W=0.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l22 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -20 220 0 1 {name=l23 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 20 250 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 sig_type=std_logic lab=vss}
T {ph2 buffer from ph2b} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=MI3P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 250 0 0 {name=l26 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 400 220 0 1 {name=l27 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 440 190 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 220 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {ph2 buffer from ph2b} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MI4N L=0.15 W=0.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 0 {name=l30 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 820 220 0 1 {name=l31 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 860 250 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 220 0 0 {name=l33 sig_type=std_logic lab=vss}
T {ph2b buffer from ph2} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=MI4P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l34 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l35 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {ph2b buffer from ph2} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 220 0 0 {name=CSP W=5 L=5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 190 0 0 {name=l38 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l39 sig_type=std_logic lab=bp}
T {50 fF switched cap} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 220 0 0 {name=CSN W=5 L=5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 190 0 0 {name=l40 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2100 250 0 0 {name=l41 sig_type=std_logic lab=bn}
T {matched to XCSP} 2140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=CHP W=5 L=5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 410 0 0 {name=l42 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 470 0 0 {name=l43 sig_type=std_logic lab=cmc}
T {50 fF sense cap, equal to XCSP for half the error per cycle} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 440 0 0 {name=CHN W=5 L=5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 410 0 0 {name=l44 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 470 0 0 {name=l45 sig_type=std_logic lab=cmc}
T {matched to XCHP} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=MAPN L=0.15 W=0.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 410 0 0 {name=l46 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 820 440 0 1 {name=l47 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 860 470 0 0 {name=l48 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 860 440 0 0 {name=l49 sig_type=std_logic lab=vss}
T {VCM in ph1, weak inversion is enough for 50 fF} 880 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=MAPP L=0.15 W=0.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l50 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1240 440 0 1 {name=l51 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l52 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {PMOS half of the VCM gate} 1300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=MANN L=0.15 W=0.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l54 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1660 440 0 1 {name=l55 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l56 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1700 440 0 0 {name=l57 sig_type=std_logic lab=vss}
T {matched to XMAPN} 1720 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 440 0 0 {name=MANP L=0.15 W=0.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l58 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2080 440 0 1 {name=l59 sig_type=std_logic lab=s1b}
C {devices/lab_pin.sym} 2120 410 0 0 {name=l60 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2120 440 0 0 {name=l61 sig_type=std_logic lab=vdd}
T {matched to XMAPP} 2140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MBP L=0.15 W=0.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l62 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -20 660 0 1 {name=l63 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 20 690 0 0 {name=l64 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 660 0 0 {name=l65 sig_type=std_logic lab=vss}
T {reference near 0.5 V, NMOS alone} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MBN L=0.15 W=0.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 0 {name=l66 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 400 660 0 1 {name=l67 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 440 690 0 0 {name=l68 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 440 660 0 0 {name=l69 sig_type=std_logic lab=vss}
T {matched to XMBP} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=MOPN L=0.15 W=0.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 0 {name=l70 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 820 660 0 1 {name=l71 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 860 690 0 0 {name=l72 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 860 660 0 0 {name=l73 sig_type=std_logic lab=vss}
T {output in ph2, 0.4 to 1.4 V} 880 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 660 0 0 {name=MOPP L=0.15 W=0.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l74 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1240 660 0 1 {name=l75 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l76 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l77 sig_type=std_logic lab=vdd}
T {PMOS half of the output gate} 1300 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=MONN L=0.15 W=0.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l78 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1660 660 0 1 {name=l79 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1700 690 0 0 {name=l80 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1700 660 0 0 {name=l81 sig_type=std_logic lab=vss}
T {matched to XMOPN} 1720 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 660 0 0 {name=MONP L=0.15 W=0.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 690 0 0 {name=l82 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2080 660 0 1 {name=l83 sig_type=std_logic lab=s2b}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l84 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2120 660 0 0 {name=l85 sig_type=std_logic lab=vdd}
T {matched to XMOPP} 2140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MCP L=0.15 W=0.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l86 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -20 880 0 1 {name=l87 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 20 910 0 0 {name=l88 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 20 880 0 0 {name=l89 sig_type=std_logic lab=vss}
T {control node near 0.5 V, NMOS alone} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=MCN L=0.15 W=0.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 850 0 0 {name=l90 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 400 880 0 1 {name=l91 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 440 910 0 0 {name=l92 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 440 880 0 0 {name=l93 sig_type=std_logic lab=vss}
T {matched to XMCP} 460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 880 0 0 {name=CL W=7 L=7 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 850 0 0 {name=l94 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 840 910 0 0 {name=l95 sig_type=std_logic lab=vss}
T {100 fF divider, halves the CM loop gain for margin at 125 kHz} 880 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 880 0 0 {name=Cwirecmc value=2f}
C {devices/lab_pin.sym} 1260 850 0 0 {name=l96 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1260 910 0 0 {name=l97 sig_type=std_logic lab=vss}
