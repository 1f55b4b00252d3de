v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clockgen: drawn by tools/mksch.py from cells/src/clockgen.cir; edit that file} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -300 80 0 0 {name=p2 lab=clka}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=ph1}
C {devices/iopin.sym} -300 160 0 0 {name=p4 lab=ph1b}
C {devices/iopin.sym} -300 200 0 0 {name=p5 lab=ph1d}
C {devices/iopin.sym} -300 240 0 0 {name=p6 lab=ph2}
C {devices/iopin.sym} -300 280 0 0 {name=p7 lab=ph2b}
C {devices/iopin.sym} -300 320 0 0 {name=p8 lab=ph2d}
C {devices/iopin.sym} -300 360 0 0 {name=p9 lab=step}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI0N L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=clka}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {input buffer} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MI0P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 0 {name=l4 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 400 0 0 1 {name=l5 sig_type=std_logic lab=clka}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {input buffer} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MI1N L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l8 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 860 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {true clock} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MI1P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l12 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l13 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {true clock} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MA1N1 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l16 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l17 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {ph1 gate, NOR of ckb, ph2d and sdb} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MA1N2 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l20 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l21 sig_type=std_logic lab=ph2d}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {ph2d low before ph1 may rise} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MA1N3 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l24 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 220 0 1 {name=l25 sig_type=std_logic lab=sdb}
C {devices/lab_pin.sym} 20 250 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l27 sig_type=std_logic lab=vss}
T {step seen by the controller before ph1 rises} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=MA1P1 L=0.15 W=1.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 250 0 0 {name=l28 sig_type=std_logic lab=a1a}
C {devices/lab_pin.sym} 400 220 0 1 {name=l29 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 440 190 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 220 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {series pull-up of the NOR} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=MA1P2 L=0.15 W=1.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 250 0 0 {name=l32 sig_type=std_logic lab=a1b}
C {devices/lab_pin.sym} 820 220 0 1 {name=l33 sig_type=std_logic lab=ph2d}
C {devices/lab_pin.sym} 860 190 0 0 {name=l34 sig_type=std_logic lab=a1a}
C {devices/lab_pin.sym} 860 220 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {series pull-up of the NOR} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=MA1P3 L=0.15 W=1.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l36 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l37 sig_type=std_logic lab=sdb}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l38 sig_type=std_logic lab=a1b}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {series pull-up of the NOR} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MX1N L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l40 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1660 220 0 1 {name=l41 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 220 0 0 {name=l43 sig_type=std_logic lab=vss}
T {ph1 predriver} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=MX1P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l44 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2080 220 0 1 {name=l45 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {ph1 predriver} 2140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MPH1N L=0.15 W=1.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l48 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} -20 440 0 1 {name=l49 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 20 470 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l51 sig_type=std_logic lab=vss}
T {drives 200 fF in 2 ns at ss_cold} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 440 0 0 {name=MPH1P L=0.15 W=3.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 470 0 0 {name=l52 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 400 440 0 1 {name=l53 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 440 410 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 440 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {drives 200 fF in 2 ns at ss_cold} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=MY1N L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 410 0 0 {name=l56 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 820 440 0 1 {name=l57 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 860 470 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 440 0 0 {name=l59 sig_type=std_logic lab=vss}
T {ph1b predriver} 880 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=MY1P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l60 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1240 440 0 1 {name=l61 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {ph1b predriver} 1300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=MPH1BN L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l64 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 1660 440 0 1 {name=l65 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 440 0 0 {name=l67 sig_type=std_logic lab=vss}
T {lighter ph1b load} 1720 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 440 0 0 {name=MPH1BP L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l68 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 2080 440 0 1 {name=l69 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 2120 410 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 440 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {lighter ph1b load} 2140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=RD1 W=0.35 L=90 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 690 0 0 {name=l72 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l73 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} -20 660 0 1 {name=l74 sig_type=std_logic lab=vss}
T {90 kOhm into XCD1 and the restoring gate, sets the ph1d lag} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 660 0 0 {name=CD1 W=3 L=3 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l75 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 420 690 0 0 {name=l76 sig_type=std_logic lab=vss}
T {20 fF} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=MQ1N L=4 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 0 {name=l77 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 820 660 0 1 {name=l78 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 860 690 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 660 0 0 {name=l80 sig_type=std_logic lab=vss}
T {L=4 gate adds a delay that spreads less over corners than the RC} 880 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 660 0 0 {name=MQ1P L=4 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l81 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1240 660 0 1 {name=l82 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {restores the RC edge} 1300 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=MB1N1 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l85 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 1660 660 0 1 {name=l86 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1700 690 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 660 0 0 {name=l88 sig_type=std_logic lab=vss}
T {ph1d is ph1 or its delayed copy} 1720 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=MB1N2 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l89 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 2080 660 0 1 {name=l90 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 2120 690 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 660 0 0 {name=l92 sig_type=std_logic lab=vss}
T {ph1d is ph1 or its delayed copy} 2140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MB1P1 L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l93 sig_type=std_logic lab=b1a}
C {devices/lab_pin.sym} -20 880 0 1 {name=l94 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 850 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 880 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {series pull-up of the NOR} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 880 0 0 {name=MB1P2 L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 910 0 0 {name=l97 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 400 880 0 1 {name=l98 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 440 850 0 0 {name=l99 sig_type=std_logic lab=b1a}
C {devices/lab_pin.sym} 440 880 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {series pull-up of the NOR} 460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=MPD1N L=0.15 W=1.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 850 0 0 {name=l101 sig_type=std_logic lab=ph1d}
C {devices/lab_pin.sym} 820 880 0 1 {name=l102 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 860 910 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 880 0 0 {name=l104 sig_type=std_logic lab=vss}
T {drives 200 fF in 2 ns at ss_cold} 880 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 880 0 0 {name=MPD1P L=0.15 W=3.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 910 0 0 {name=l105 sig_type=std_logic lab=ph1d}
C {devices/lab_pin.sym} 1240 880 0 1 {name=l106 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {drives 200 fF in 2 ns at ss_cold} 1300 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 880 0 0 {name=RD3 W=0.35 L=600 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1680 910 0 0 {name=l109 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l110 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1660 880 0 1 {name=l111 sig_type=std_logic lab=vss}
T {600 kOhm into XCD3, holds ph2 off after ph1d falls} 1720 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 880 0 0 {name=CD3 W=3 L=3 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 850 0 0 {name=l112 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 2100 910 0 0 {name=l113 sig_type=std_logic lab=vss}
T {20 fF} 2140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MQ3N L=2 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l114 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} -20 1100 0 1 {name=l115 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l117 sig_type=std_logic lab=vss}
T {restores the RC edge} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1100 0 0 {name=MQ3P L=2 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1130 0 0 {name=l118 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 400 1100 0 1 {name=l119 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l121 sig_type=std_logic lab=vdd}
T {restores the RC edge} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MA2N1 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l122 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l123 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l125 sig_type=std_logic lab=vss}
T {ph2 gate, NOR of ck, ph1d, its delayed copy and sd} 880 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1100 0 0 {name=MA2N2 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l126 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1240 1100 0 1 {name=l127 sig_type=std_logic lab=ph1d}
C {devices/lab_pin.sym} 1280 1130 0 0 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l129 sig_type=std_logic lab=vss}
T {ph1d low before ph2 may rise} 1300 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1100 0 0 {name=MA2N3 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l130 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1660 1100 0 1 {name=l131 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1100 0 0 {name=l133 sig_type=std_logic lab=vss}
T {gap after ph1d falls} 1720 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1100 0 0 {name=MA2N4 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l134 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2080 1100 0 1 {name=l135 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 2120 1130 0 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=l137 sig_type=std_logic lab=vss}
T {step low before ph2 may rise, blocks runts} 2140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MA2P1 L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l138 sig_type=std_logic lab=a2a}
C {devices/lab_pin.sym} -20 1320 0 1 {name=l139 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l141 sig_type=std_logic lab=vdd}
T {series pull-up of the NOR} 40 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1320 0 0 {name=MA2P2 L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1350 0 0 {name=l142 sig_type=std_logic lab=a2b}
C {devices/lab_pin.sym} 400 1320 0 1 {name=l143 sig_type=std_logic lab=ph1d}
C {devices/lab_pin.sym} 440 1290 0 0 {name=l144 sig_type=std_logic lab=a2a}
C {devices/lab_pin.sym} 440 1320 0 0 {name=l145 sig_type=std_logic lab=vdd}
T {series pull-up of the NOR} 460 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1320 0 0 {name=MA2P3 L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1350 0 0 {name=l146 sig_type=std_logic lab=a2c}
C {devices/lab_pin.sym} 820 1320 0 1 {name=l147 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 860 1290 0 0 {name=l148 sig_type=std_logic lab=a2b}
C {devices/lab_pin.sym} 860 1320 0 0 {name=l149 sig_type=std_logic lab=vdd}
T {series pull-up of the NOR} 880 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1320 0 0 {name=MA2P4 L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1350 0 0 {name=l150 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1240 1320 0 1 {name=l151 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 1280 1290 0 0 {name=l152 sig_type=std_logic lab=a2c}
C {devices/lab_pin.sym} 1280 1320 0 0 {name=l153 sig_type=std_logic lab=vdd}
T {series pull-up of the NOR} 1300 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1320 0 0 {name=MX2N L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1290 0 0 {name=l154 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1660 1320 0 1 {name=l155 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1700 1350 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1320 0 0 {name=l157 sig_type=std_logic lab=vss}
T {ph2 predriver} 1720 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1320 0 0 {name=MX2P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1350 0 0 {name=l158 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2080 1320 0 1 {name=l159 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2120 1290 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1320 0 0 {name=l161 sig_type=std_logic lab=vdd}
T {ph2 predriver} 2140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MPH2N L=0.15 W=1.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l162 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} -20 1540 0 1 {name=l163 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l165 sig_type=std_logic lab=vss}
T {drives 200 fF in 2 ns at ss_cold} 40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1540 0 0 {name=MPH2P L=0.15 W=3.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1570 0 0 {name=l166 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 400 1540 0 1 {name=l167 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 440 1510 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1540 0 0 {name=l169 sig_type=std_logic lab=vdd}
T {drives 200 fF in 2 ns at ss_cold} 460 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1540 0 0 {name=MY2N L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1510 0 0 {name=l170 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 820 1540 0 1 {name=l171 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 860 1570 0 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1540 0 0 {name=l173 sig_type=std_logic lab=vss}
T {ph2b predriver} 880 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1540 0 0 {name=MY2P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1570 0 0 {name=l174 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1240 1540 0 1 {name=l175 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1280 1510 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1540 0 0 {name=l177 sig_type=std_logic lab=vdd}
T {ph2b predriver} 1300 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1540 0 0 {name=MPH2BN L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1510 0 0 {name=l178 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 1660 1540 0 1 {name=l179 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1700 1570 0 0 {name=l180 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1540 0 0 {name=l181 sig_type=std_logic lab=vss}
T {lighter ph2b load} 1720 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1540 0 0 {name=MPH2BP L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=l182 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 2080 1540 0 1 {name=l183 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 2120 1510 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1540 0 0 {name=l185 sig_type=std_logic lab=vdd}
T {lighter ph2b load} 2140 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1760 0 0 {name=RD2 W=0.35 L=90 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l186 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l187 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} -20 1760 0 1 {name=l188 sig_type=std_logic lab=vss}
T {90 kOhm into XCD2 and the restoring gate, sets the ph2d lag} 40 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1760 0 0 {name=CD2 W=3 L=3 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l189 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l190 sig_type=std_logic lab=vss}
T {20 fF} 460 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1760 0 0 {name=MQ2N L=4 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1730 0 0 {name=l191 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 820 1760 0 1 {name=l192 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 860 1790 0 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1760 0 0 {name=l194 sig_type=std_logic lab=vss}
T {restores the RC edge} 880 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1760 0 0 {name=MQ2P L=4 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1790 0 0 {name=l195 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1240 1760 0 1 {name=l196 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 1280 1730 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1760 0 0 {name=l198 sig_type=std_logic lab=vdd}
T {restores the RC edge} 1300 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1760 0 0 {name=MB2N1 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1730 0 0 {name=l199 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 1660 1760 0 1 {name=l200 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1700 1790 0 0 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1760 0 0 {name=l202 sig_type=std_logic lab=vss}
T {ph2d is ph2 or its delayed copy} 1720 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1760 0 0 {name=MB2N2 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1730 0 0 {name=l203 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 2080 1760 0 1 {name=l204 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2120 1790 0 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1760 0 0 {name=l206 sig_type=std_logic lab=vss}
T {ph2d is ph2 or its delayed copy} 2140 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MB2P1 L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l207 sig_type=std_logic lab=b2a}
C {devices/lab_pin.sym} -20 1980 0 1 {name=l208 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1980 0 0 {name=l210 sig_type=std_logic lab=vdd}
T {series pull-up of the NOR} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1980 0 0 {name=MB2P2 L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2010 0 0 {name=l211 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 400 1980 0 1 {name=l212 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 440 1950 0 0 {name=l213 sig_type=std_logic lab=b2a}
C {devices/lab_pin.sym} 440 1980 0 0 {name=l214 sig_type=std_logic lab=vdd}
T {series pull-up of the NOR} 460 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1980 0 0 {name=MPD2N L=0.15 W=1.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1950 0 0 {name=l215 sig_type=std_logic lab=ph2d}
C {devices/lab_pin.sym} 820 1980 0 1 {name=l216 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 860 2010 0 0 {name=l217 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1980 0 0 {name=l218 sig_type=std_logic lab=vss}
T {drives 200 fF in 2 ns at ss_cold} 880 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1980 0 0 {name=MPD2P L=0.15 W=3.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2010 0 0 {name=l219 sig_type=std_logic lab=ph2d}
C {devices/lab_pin.sym} 1240 1980 0 1 {name=l220 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 1280 1950 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1980 0 0 {name=l222 sig_type=std_logic lab=vdd}
T {drives 200 fF in 2 ns at ss_cold} 1300 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1980 0 0 {name=RD4 W=0.35 L=300 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1680 2010 0 0 {name=l223 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 1680 1950 0 0 {name=l224 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1660 1980 0 1 {name=l225 sig_type=std_logic lab=vss}
T {300 kOhm into XCD4, holds step off after ph2d falls} 1720 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1980 0 0 {name=CD4 W=3 L=3 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1950 0 0 {name=l226 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 2100 2010 0 0 {name=l227 sig_type=std_logic lab=vss}
T {20 fF} 2140 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MQ4N L=2 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l228 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} -20 2200 0 1 {name=l229 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l230 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l231 sig_type=std_logic lab=vss}
T {restores the RC edge} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2200 0 0 {name=MQ4P L=2 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2230 0 0 {name=l232 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 400 2200 0 1 {name=l233 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 440 2170 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 2200 0 0 {name=l235 sig_type=std_logic lab=vdd}
T {restores the RC edge} 460 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2200 0 0 {name=MA5N1 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2170 0 0 {name=l236 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 820 2200 0 1 {name=l237 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 860 2230 0 0 {name=l238 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2200 0 0 {name=l239 sig_type=std_logic lab=vss}
T {step gate, NOR of ckb, ph2d and its delayed copy} 880 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2200 0 0 {name=MA5N2 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2170 0 0 {name=l240 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1240 2200 0 1 {name=l241 sig_type=std_logic lab=ph2d}
C {devices/lab_pin.sym} 1280 2230 0 0 {name=l242 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l243 sig_type=std_logic lab=vss}
T {ph2d low before step rises} 1300 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2200 0 0 {name=MA5N3 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2170 0 0 {name=l244 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1660 2200 0 1 {name=l245 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 1700 2230 0 0 {name=l246 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 2200 0 0 {name=l247 sig_type=std_logic lab=vss}
T {gap after ph2d falls} 1720 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2200 0 0 {name=MA5P1 L=0.15 W=1.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2230 0 0 {name=l248 sig_type=std_logic lab=a5a}
C {devices/lab_pin.sym} 2080 2200 0 1 {name=l249 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2120 2170 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 2200 0 0 {name=l251 sig_type=std_logic lab=vdd}
T {series pull-up of the NOR} 2140 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=MA5P2 L=0.15 W=1.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l252 sig_type=std_logic lab=a5b}
C {devices/lab_pin.sym} -20 2420 0 1 {name=l253 sig_type=std_logic lab=ph2d}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l254 sig_type=std_logic lab=a5a}
C {devices/lab_pin.sym} 20 2420 0 0 {name=l255 sig_type=std_logic lab=vdd}
T {series pull-up of the NOR} 40 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2420 0 0 {name=MA5P3 L=0.15 W=1.5 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2450 0 0 {name=l256 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 400 2420 0 1 {name=l257 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 440 2390 0 0 {name=l258 sig_type=std_logic lab=a5b}
C {devices/lab_pin.sym} 440 2420 0 0 {name=l259 sig_type=std_logic lab=vdd}
T {series pull-up of the NOR} 460 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2420 0 0 {name=MX5N L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2390 0 0 {name=l260 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 820 2420 0 1 {name=l261 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 860 2450 0 0 {name=l262 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2420 0 0 {name=l263 sig_type=std_logic lab=vss}
T {step predriver} 880 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2420 0 0 {name=MX5P L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2450 0 0 {name=l264 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 1240 2420 0 1 {name=l265 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1280 2390 0 0 {name=l266 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 2420 0 0 {name=l267 sig_type=std_logic lab=vdd}
T {step predriver} 1300 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2420 0 0 {name=MSTN L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2390 0 0 {name=l268 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 1660 2420 0 1 {name=l269 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 1700 2450 0 0 {name=l270 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 2420 0 0 {name=l271 sig_type=std_logic lab=vss}
T {light load, a bridge input} 1720 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2420 0 0 {name=MSTP L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2450 0 0 {name=l272 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 2080 2420 0 1 {name=l273 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 2120 2390 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 2420 0 0 {name=l275 sig_type=std_logic lab=vdd}
T {light load, a bridge input} 2140 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2640 0 0 {name=RD5 W=0.35 L=480 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l276 sig_type=std_logic lab=x5}
C {devices/lab_pin.sym} 0 2610 0 0 {name=l277 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} -20 2640 0 1 {name=l278 sig_type=std_logic lab=vss}
T {480 kOhm into XCD5, the controller's time after step} 40 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2640 0 0 {name=CD5 W=4.5 L=4.5 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2610 0 0 {name=l279 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 420 2670 0 0 {name=l280 sig_type=std_logic lab=vss}
T {45 fF} 460 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2640 0 0 {name=MQ5N L=2 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2610 0 0 {name=l281 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 820 2640 0 1 {name=l282 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 860 2670 0 0 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2640 0 0 {name=l284 sig_type=std_logic lab=vss}
T {restores the RC edge} 880 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2640 0 0 {name=MQ5P L=2 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2670 0 0 {name=l285 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 1240 2640 0 1 {name=l286 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1280 2610 0 0 {name=l287 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 2640 0 0 {name=l288 sig_type=std_logic lab=vdd}
T {restores the RC edge} 1300 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2640 0 0 {name=MS5N1 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2610 0 0 {name=l289 sig_type=std_logic lab=sdb}
C {devices/lab_pin.sym} 1660 2640 0 1 {name=l290 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1700 2670 0 0 {name=l291 sig_type=std_logic lab=s5a}
C {devices/lab_pin.sym} 1700 2640 0 0 {name=l292 sig_type=std_logic lab=vss}
T {sd is step and its delayed copy, so it falls with step} 1720 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2640 0 0 {name=MS5N2 L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2610 0 0 {name=l293 sig_type=std_logic lab=s5a}
C {devices/lab_pin.sym} 2080 2640 0 1 {name=l294 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 2120 2670 0 0 {name=l295 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 2640 0 0 {name=l296 sig_type=std_logic lab=vss}
T {series pull-down of the NAND} 2140 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=MS5P1 L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2890 0 0 {name=l297 sig_type=std_logic lab=sdb}
C {devices/lab_pin.sym} -20 2860 0 1 {name=l298 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l299 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2860 0 0 {name=l300 sig_type=std_logic lab=vdd}
T {parallel pull-up of the NAND} 40 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2860 0 0 {name=MS5P2 L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2890 0 0 {name=l301 sig_type=std_logic lab=sdb}
C {devices/lab_pin.sym} 400 2860 0 1 {name=l302 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 440 2830 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 2860 0 0 {name=l304 sig_type=std_logic lab=vdd}
T {parallel pull-up of the NAND} 460 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2860 0 0 {name=MSDN L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2830 0 0 {name=l305 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 820 2860 0 1 {name=l306 sig_type=std_logic lab=sdb}
C {devices/lab_pin.sym} 860 2890 0 0 {name=l307 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2860 0 0 {name=l308 sig_type=std_logic lab=vss}
T {sd for the ph2 gate} 880 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2860 0 0 {name=MSDP L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2890 0 0 {name=l309 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 1240 2860 0 1 {name=l310 sig_type=std_logic lab=sdb}
C {devices/lab_pin.sym} 1280 2830 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 2860 0 0 {name=l312 sig_type=std_logic lab=vdd}
T {sd for the ph2 gate} 1300 2900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 2860 0 0 {name=Cwireph1 value=40f}
C {devices/lab_pin.sym} 1680 2830 0 0 {name=l313 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1680 2890 0 0 {name=l314 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2100 2860 0 0 {name=Cwireph1b value=20f}
C {devices/lab_pin.sym} 2100 2830 0 0 {name=l315 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 2100 2890 0 0 {name=l316 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 3080 0 0 {name=Cwireph1d value=40f}
C {devices/lab_pin.sym} 0 3050 0 0 {name=l317 sig_type=std_logic lab=ph1d}
C {devices/lab_pin.sym} 0 3110 0 0 {name=l318 sig_type=std_logic lab=vss}
C {devices/capa.sym} 420 3080 0 0 {name=Cwireph2 value=40f}
C {devices/lab_pin.sym} 420 3050 0 0 {name=l319 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 420 3110 0 0 {name=l320 sig_type=std_logic lab=vss}
C {devices/capa.sym} 840 3080 0 0 {name=Cwireph2b value=20f}
C {devices/lab_pin.sym} 840 3050 0 0 {name=l321 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 840 3110 0 0 {name=l322 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1260 3080 0 0 {name=Cwireph2d value=40f}
C {devices/lab_pin.sym} 1260 3050 0 0 {name=l323 sig_type=std_logic lab=ph2d}
C {devices/lab_pin.sym} 1260 3110 0 0 {name=l324 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1680 3080 0 0 {name=Cwirestep value=5f}
C {devices/lab_pin.sym} 1680 3050 0 0 {name=l325 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 1680 3110 0 0 {name=l326 sig_type=std_logic lab=vss}
