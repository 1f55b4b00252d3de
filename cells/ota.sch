v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: drawn by tools/mksch.py from cells/src/ota.cir; edit that file} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -300 80 0 0 {name=p2 lab=inp}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=inn}
C {devices/iopin.sym} -300 160 0 0 {name=p4 lab=outp}
C {devices/iopin.sym} -300 200 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -300 240 0 0 {name=p6 lab=cmc}
C {devices/iopin.sym} -300 280 0 0 {name=p7 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=2 W=2 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {bias diode for 250 nA, IC near 0.5} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=CB W=10 L=10 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l4 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=vss}
T {holds the NMOS bias gates to vss} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MTAIL L=2 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=l7 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 860 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {8x the diode for 2 uA, weak inversion for 0.2 V of headroom} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M1P L=3.75 W=10.8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l10 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l12 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l13 sig_type=std_logic lab=tail}
T {40 um2 for offset, W/L near 3 for gm/ID near 20, gate capacitance sets the feedback factor} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M1N L=3.75 W=10.8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l14 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l15 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l17 sig_type=std_logic lab=tail}
T {matched to XM1P} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MPB L=2 W=2 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l19 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {250 nA into the load bias diode} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPD L=10 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 220 0 1 {name=l23 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 190 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {load bias diode, one third of a load} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 220 0 0 {name=CPB W=10 L=10 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l26 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 250 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {holds the load gates to vdd} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=MLP L=10 W=8 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 250 0 0 {name=l28 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 820 220 0 1 {name=l29 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 860 190 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 220 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {0.75 uA fixed load, 80 um2 for offset} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=MLN L=10 W=8 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l32 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l33 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {matched to XMLP} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MC L=2 W=2.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l36 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 1660 220 0 1 {name=l37 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 220 0 0 {name=l39 sig_type=std_logic lab=vss}
T {CM control near 0.4 uA, 2.5x the CMFB reference diode} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=MD L=4 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l40 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 2080 220 0 1 {name=l41 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {mirror diode at 1:1, half the current of a 1:2 mirror for the same CM gain} 2140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MEP L=4 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l44 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -20 440 0 1 {name=l45 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 20 410 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 440 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {CM share of the load, 1:1 with XMD} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 440 0 0 {name=MEN L=4 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 470 0 0 {name=l48 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 400 440 0 1 {name=l49 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 440 410 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 440 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {matched to XMEP} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 440 0 0 {name=M6P L=0.5 W=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 470 0 0 {name=l52 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 440 0 1 {name=l53 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 860 410 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 440 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {3 uA output driver, weak inversion for swing, short L keeps its gate load off the second pole} 880 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=M6N L=0.5 W=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l56 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1240 440 0 1 {name=l57 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {matched to XM6P} 1300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=M7P L=2 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l60 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1660 440 0 1 {name=l61 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 440 0 0 {name=l63 sig_type=std_logic lab=vss}
T {10x the diode gives 3 uA, 0.1 V saturation} 1720 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=M7N L=2 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 410 0 0 {name=l64 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2080 440 0 1 {name=l65 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 440 0 0 {name=l67 sig_type=std_logic lab=vss}
T {matched to XM7P} 2140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=RZP W=0.35 L=124 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 690 0 0 {name=l68 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 0 630 0 0 {name=l69 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} -20 660 0 1 {name=l70 sig_type=std_logic lab=vss}
T {115 kOhm, just above 1/gm of XM6P at 125 kHz, larger values leave a slow doublet at 1 MHz} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 660 0 0 {name=RZN W=0.35 L=124 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 0 {name=l71 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 420 630 0 0 {name=l72 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 400 660 0 1 {name=l73 sig_type=std_logic lab=vss}
T {matched to XRZP} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 660 0 0 {name=CCP W=12 L=12.5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 630 0 0 {name=l74 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 840 690 0 0 {name=l75 sig_type=std_logic lab=outp}
T {0.3 pF Miller cap, 6.7 V/us from the 2 uA tail} 880 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 660 0 0 {name=CCN W=12 L=12.5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l76 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1260 690 0 0 {name=l77 sig_type=std_logic lab=outn}
T {matched to XCCP} 1300 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=MKN L=2 W=2.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l78 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1660 660 0 1 {name=l79 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1700 690 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 660 0 0 {name=l81 sig_type=std_logic lab=vss}
T {latch detector, matched to XMC, low whenever XMC carries its share} 1720 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 660 0 0 {name=MKP L=10 W=0.42 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 690 0 0 {name=l82 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2080 660 0 1 {name=l83 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 660 0 0 {name=l85 sig_type=std_logic lab=vdd}
T {50 nA pull-up, an eighth of the CM control current} 2140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MKA L=1 W=1 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l86 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -20 880 0 1 {name=l87 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 20 910 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 880 0 0 {name=l89 sig_type=std_logic lab=vss}
T {pulls the first stage down when the outputs latch at vss} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=MKB L=1 W=1 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 850 0 0 {name=l90 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 400 880 0 1 {name=l91 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 440 910 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 880 0 0 {name=l93 sig_type=std_logic lab=vss}
T {matched to XMKA} 460 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 880 0 0 {name=Cwirexp value=2f}
C {devices/lab_pin.sym} 840 850 0 0 {name=l94 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 840 910 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1260 880 0 0 {name=Cwirexn value=2f}
C {devices/lab_pin.sym} 1260 850 0 0 {name=l96 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1260 910 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1680 880 0 0 {name=Cwireop value=5f}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l98 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1680 910 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2100 880 0 0 {name=Cwireon value=5f}
C {devices/lab_pin.sym} 2100 850 0 0 {name=l100 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2100 910 0 0 {name=l101 sig_type=std_logic lab=vss}
