v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: drawn by tools/mksch.py from cells/src/comparator.cir; edit that file} 0 -200 0 0 0.4 0.4 {}
T {input buffers} 0 -170 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -300 80 0 0 {name=p2 lab=inp}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=inn}
C {devices/iopin.sym} -300 160 0 0 {name=p4 lab=dacp}
C {devices/iopin.sym} -300 200 0 0 {name=p5 lab=dacn}
C {devices/iopin.sym} -300 240 0 0 {name=p6 lab=sel}
C {devices/iopin.sym} -300 280 0 0 {name=p7 lab=ph1}
C {devices/iopin.sym} -300 320 0 0 {name=p8 lab=ph2}
C {devices/iopin.sym} -300 360 0 0 {name=p9 lab=ib}
C {devices/iopin.sym} -300 400 0 0 {name=p10 lab=d}
C {devices/iopin.sym} -300 440 0 0 {name=p11 lab=db}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mselbn L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {minimum inverter, static within a conversion} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=Mselbp L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 0 {name=l4 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 400 0 0 1 {name=l5 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {twice the NMOS for a centred threshold} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=Mselpn L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l8 sig_type=std_logic lab=selp}
C {devices/lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 860 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {minimum inverter} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=Mselpp L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l12 sig_type=std_logic lab=selp}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l13 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {twice the NMOS} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=Mph1n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l16 sig_type=std_logic lab=ph1n}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l17 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {minimum inverter, one gate load on the clock line} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Mph1p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l20 sig_type=std_logic lab=ph1n}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l21 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {twice the NMOS} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Mph2n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l24 sig_type=std_logic lab=ph2n}
C {devices/lab_pin.sym} -20 220 0 1 {name=l25 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 20 250 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l27 sig_type=std_logic lab=vss}
T {minimum inverter} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=Mph2p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 250 0 0 {name=l28 sig_type=std_logic lab=ph2n}
C {devices/lab_pin.sym} 400 220 0 1 {name=l29 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 440 190 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 220 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {twice the NMOS} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=Msa1p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 250 0 0 {name=l32 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 820 220 0 1 {name=l33 sig_type=std_logic lab=ph1n}
C {devices/lab_pin.sym} 860 190 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 220 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {NOR pull-up, series pair} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=Msa2p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l36 sig_type=std_logic lab=ha}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l37 sig_type=std_logic lab=selp}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l38 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {NOR pull-up, series pair} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=Msa1n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l40 sig_type=std_logic lab=ha}
C {devices/lab_pin.sym} 1660 220 0 1 {name=l41 sig_type=std_logic lab=ph1n}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 220 0 0 {name=l43 sig_type=std_logic lab=vss}
T {NOR pull-down} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=Msa2n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l44 sig_type=std_logic lab=ha}
C {devices/lab_pin.sym} 2080 220 0 1 {name=l45 sig_type=std_logic lab=selp}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l47 sig_type=std_logic lab=vss}
T {NOR pull-down} 2140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=Msb1p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l48 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} -20 440 0 1 {name=l49 sig_type=std_logic lab=ph2n}
C {devices/lab_pin.sym} 20 410 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 440 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {NOR pull-up, series pair} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 440 0 0 {name=Msb2p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 470 0 0 {name=l52 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 400 440 0 1 {name=l53 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 440 410 0 0 {name=l54 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 440 440 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {NOR pull-up, series pair} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=Msb1n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 410 0 0 {name=l56 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 820 440 0 1 {name=l57 sig_type=std_logic lab=ph2n}
C {devices/lab_pin.sym} 860 470 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 440 0 0 {name=l59 sig_type=std_logic lab=vss}
T {NOR pull-down} 880 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=Msb2n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l60 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 1240 440 0 1 {name=l61 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l63 sig_type=std_logic lab=vss}
T {NOR pull-down} 1300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=Mstrn L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l64 sig_type=std_logic lab=strn}
C {devices/lab_pin.sym} 1660 440 0 1 {name=l65 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 440 0 0 {name=l67 sig_type=std_logic lab=vss}
T {inverter, drives the latch tail and resets} 1720 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 440 0 0 {name=Mstrp L=0.15 W=1.68 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l68 sig_type=std_logic lab=strn}
C {devices/lab_pin.sym} 2080 440 0 1 {name=l69 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 2120 410 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 440 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {twice the NMOS, fast strobe edge} 2140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=Mckin L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l72 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} -20 660 0 1 {name=l73 sig_type=std_logic lab=ha}
C {devices/lab_pin.sym} 20 690 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 660 0 0 {name=l75 sig_type=std_logic lab=vss}
T {minimum inverter} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 660 0 0 {name=Mckip L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 690 0 0 {name=l76 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 400 660 0 1 {name=l77 sig_type=std_logic lab=ha}
C {devices/lab_pin.sym} 440 630 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 660 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {twice the NMOS} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=Mckn L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 0 {name=l80 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 820 660 0 1 {name=l81 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 860 690 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 660 0 0 {name=l83 sig_type=std_logic lab=vss}
T {drives the integrator latch tail and precharge} 880 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 660 0 0 {name=Mckp L=0.15 W=1.68 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l84 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1240 660 0 1 {name=l85 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l87 sig_type=std_logic lab=vdd}
T {twice the NMOS} 1300 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=Mbias L=4 W=4 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l88 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1660 660 0 1 {name=l89 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1700 690 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 660 0 0 {name=l91 sig_type=std_logic lab=vss}
T {weak inversion at 12.5 to 100 nA, long for matching} 1720 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=Mtail L=4 W=2 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l92 sig_type=std_logic lab=srcdac}
C {devices/lab_pin.sym} 2080 660 0 1 {name=l93 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2120 690 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 660 0 0 {name=l95 sig_type=std_logic lab=vss}
T {half the diode, 50 nA at 1 MHz, on in every cycle so the loads stay biased} 2140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=Cbias W=8 L=8 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 850 0 0 {name=l96 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 910 0 0 {name=l97 sig_type=std_logic lab=vss}
T {holds the NMOS bias gate to vss} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=Mdac1 L=2 W=8 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 850 0 0 {name=l98 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 400 880 0 1 {name=l99 sig_type=std_logic lab=dacp}
C {devices/lab_pin.sym} 440 910 0 0 {name=l100 sig_type=std_logic lab=srcdac}
C {devices/lab_pin.sym} 440 880 0 0 {name=l101 sig_type=std_logic lab=vss}
T {16 um2 for sigma(Vos) near 1 mV, weak inversion} 460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=Mdac2 L=2 W=8 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 850 0 0 {name=l102 sig_type=std_logic lab=pa2}
C {devices/lab_pin.sym} 820 880 0 1 {name=l103 sig_type=std_logic lab=dacn}
C {devices/lab_pin.sym} 860 910 0 0 {name=l104 sig_type=std_logic lab=srcdac}
C {devices/lab_pin.sym} 860 880 0 0 {name=l105 sig_type=std_logic lab=vss}
T {matched to XMdac1} 880 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=Meqn L=0.15 W=1 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l106 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 1240 880 0 1 {name=l107 sig_type=std_logic lab=eq}
C {devices/lab_pin.sym} 1280 910 0 0 {name=l108 sig_type=std_logic lab=pa2}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l109 sig_type=std_logic lab=vss}
T {pulls a saturated output back within the phase at ss_cold} 1300 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 880 0 0 {name=Meqp L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 910 0 0 {name=l110 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 1660 880 0 1 {name=l111 sig_type=std_logic lab=eqn}
C {devices/lab_pin.sym} 1700 850 0 0 {name=l112 sig_type=std_logic lab=pa2}
C {devices/lab_pin.sym} 1700 880 0 0 {name=l113 sig_type=std_logic lab=vdd}
T {PMOS half for outputs near vdd} 1720 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 880 0 0 {name=Mdone1p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 910 0 0 {name=l114 sig_type=std_logic lab=dns1}
C {devices/lab_pin.sym} 2080 880 0 1 {name=l115 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 2120 850 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 880 0 0 {name=l117 sig_type=std_logic lab=vdd}
T {NOR pull-up, series pair} 2140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mdone2p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l118 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} -20 1100 0 1 {name=l119 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l120 sig_type=std_logic lab=dns1}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l121 sig_type=std_logic lab=vdd}
T {NOR pull-up, series pair} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=Mdone1n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l122 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 400 1100 0 1 {name=l123 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 440 1130 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l125 sig_type=std_logic lab=vss}
T {NOR pull-down} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=Mdone2n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l126 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l127 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l129 sig_type=std_logic lab=vss}
T {NOR pull-down} 880 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1100 0 0 {name=Mdecn L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l130 sig_type=std_logic lab=decided}
C {devices/lab_pin.sym} 1240 1100 0 1 {name=l131 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1280 1130 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l133 sig_type=std_logic lab=vss}
T {minimum inverter} 1300 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1100 0 0 {name=Mdecp L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l134 sig_type=std_logic lab=decided}
C {devices/lab_pin.sym} 1660 1100 0 1 {name=l135 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 1100 0 0 {name=l137 sig_type=std_logic lab=vdd}
T {twice the NMOS} 1720 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=Mta1p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1130 0 0 {name=l138 sig_type=std_logic lab=ta1}
C {devices/lab_pin.sym} 2080 1100 0 1 {name=l139 sig_type=std_logic lab=ph1n}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=l141 sig_type=std_logic lab=vdd}
T {NOR pull-up, series pair} 2140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=Mta2p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l142 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} -20 1320 0 1 {name=l143 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l144 sig_type=std_logic lab=ta1}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l145 sig_type=std_logic lab=vdd}
T {NOR pull-up, series pair} 40 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1320 0 0 {name=Mta1n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1290 0 0 {name=l146 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 400 1320 0 1 {name=l147 sig_type=std_logic lab=ph1n}
C {devices/lab_pin.sym} 440 1350 0 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1320 0 0 {name=l149 sig_type=std_logic lab=vss}
T {NOR pull-down} 460 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1320 0 0 {name=Mta2n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1290 0 0 {name=l150 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 820 1320 0 1 {name=l151 sig_type=std_logic lab=seln}
C {devices/lab_pin.sym} 860 1350 0 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1320 0 0 {name=l153 sig_type=std_logic lab=vss}
T {NOR pull-down} 880 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1320 0 0 {name=Me1p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1350 0 0 {name=l154 sig_type=std_logic lab=es1}
C {devices/lab_pin.sym} 1240 1320 0 1 {name=l155 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1280 1290 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1320 0 0 {name=l157 sig_type=std_logic lab=vdd}
T {NOR pull-up, series pair} 1300 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1320 0 0 {name=Me2p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1350 0 0 {name=l158 sig_type=std_logic lab=eq}
C {devices/lab_pin.sym} 1660 1320 0 1 {name=l159 sig_type=std_logic lab=eqn}
C {devices/lab_pin.sym} 1700 1290 0 0 {name=l160 sig_type=std_logic lab=es1}
C {devices/lab_pin.sym} 1700 1320 0 0 {name=l161 sig_type=std_logic lab=vdd}
T {NOR pull-up, series pair} 1720 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1320 0 0 {name=Me1n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1290 0 0 {name=l162 sig_type=std_logic lab=eq}
C {devices/lab_pin.sym} 2080 1320 0 1 {name=l163 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 2120 1350 0 0 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1320 0 0 {name=l165 sig_type=std_logic lab=vss}
T {NOR pull-down} 2140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=Me2n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l166 sig_type=std_logic lab=eq}
C {devices/lab_pin.sym} -20 1540 0 1 {name=l167 sig_type=std_logic lab=eqn}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l169 sig_type=std_logic lab=vss}
T {NOR pull-down} 40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1540 0 0 {name=Men1p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1570 0 0 {name=l170 sig_type=std_logic lab=ens1}
C {devices/lab_pin.sym} 400 1540 0 1 {name=l171 sig_type=std_logic lab=decided}
C {devices/lab_pin.sym} 440 1510 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1540 0 0 {name=l173 sig_type=std_logic lab=vdd}
T {NOR pull-up, series pair} 460 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1540 0 0 {name=Men2p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1570 0 0 {name=l174 sig_type=std_logic lab=eqn}
C {devices/lab_pin.sym} 820 1540 0 1 {name=l175 sig_type=std_logic lab=eq}
C {devices/lab_pin.sym} 860 1510 0 0 {name=l176 sig_type=std_logic lab=ens1}
C {devices/lab_pin.sym} 860 1540 0 0 {name=l177 sig_type=std_logic lab=vdd}
T {NOR pull-up, series pair} 880 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1540 0 0 {name=Men1n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1510 0 0 {name=l178 sig_type=std_logic lab=eqn}
C {devices/lab_pin.sym} 1240 1540 0 1 {name=l179 sig_type=std_logic lab=decided}
C {devices/lab_pin.sym} 1280 1570 0 0 {name=l180 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1540 0 0 {name=l181 sig_type=std_logic lab=vss}
T {NOR pull-down} 1300 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1540 0 0 {name=Men2n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1510 0 0 {name=l182 sig_type=std_logic lab=eqn}
C {devices/lab_pin.sym} 1660 1540 0 1 {name=l183 sig_type=std_logic lab=eq}
C {devices/lab_pin.sym} 1700 1570 0 0 {name=l184 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1540 0 0 {name=l185 sig_type=std_logic lab=vss}
T {NOR pull-down} 1720 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1540 0 0 {name=Mload1 L=8 W=0.42 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=l186 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 2080 1540 0 1 {name=l187 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 2120 1510 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1540 0 0 {name=l189 sig_type=std_logic lab=vdd}
T {long narrow load, low gm/ID so its mismatch refers small} 2140 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=Mload2 L=8 W=0.42 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l190 sig_type=std_logic lab=pa2}
C {devices/lab_pin.sym} -20 1760 0 1 {name=l191 sig_type=std_logic lab=pa2}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l193 sig_type=std_logic lab=vdd}
T {matched to XMload1} 40 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1760 0 0 {name=Mcross1 L=16 W=0.42 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1790 0 0 {name=l194 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 400 1760 0 1 {name=l195 sig_type=std_logic lab=pa2}
C {devices/lab_pin.sym} 440 1730 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1760 0 0 {name=l197 sig_type=std_logic lab=vdd}
T {half the diode, gain near 2 with no hysteresis at ss_cold} 460 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1760 0 0 {name=Mcross2 L=16 W=0.42 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1790 0 0 {name=l198 sig_type=std_logic lab=pa2}
C {devices/lab_pin.sym} 820 1760 0 1 {name=l199 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 860 1730 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1760 0 0 {name=l201 sig_type=std_logic lab=vdd}
T {matched to XMcross1} 880 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1760 0 0 {name=Mltail L=0.15 W=2 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1790 0 0 {name=l202 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 1240 1760 0 1 {name=l203 sig_type=std_logic lab=strn}
C {devices/lab_pin.sym} 1280 1730 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1760 0 0 {name=l205 sig_type=std_logic lab=vdd}
T {strobe-powered tail, fast regeneration at any bias} 1300 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1760 0 0 {name=Mlin1 L=0.3 W=8 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1790 0 0 {name=l206 sig_type=std_logic lab=lx1}
C {devices/lab_pin.sym} 1660 1760 0 1 {name=l207 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 1700 1730 0 0 {name=l208 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 1700 1760 0 0 {name=l209 sig_type=std_logic lab=vdd}
T {W/L 500 times the load, so microamperes at the load's gate voltage} 1720 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1760 0 0 {name=Mlin2 L=0.3 W=8 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1790 0 0 {name=l210 sig_type=std_logic lab=lx2}
C {devices/lab_pin.sym} 2080 1760 0 1 {name=l211 sig_type=std_logic lab=pa2}
C {devices/lab_pin.sym} 2120 1730 0 0 {name=l212 sig_type=std_logic lab=lt}
C {devices/lab_pin.sym} 2120 1760 0 0 {name=l213 sig_type=std_logic lab=vdd}
T {matched to XMlin1} 2140 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=Mlcp1 L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l214 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} -20 1980 0 1 {name=l215 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l216 sig_type=std_logic lab=lx1}
C {devices/lab_pin.sym} 20 1980 0 0 {name=l217 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1980 0 0 {name=Mlcp2 L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2010 0 0 {name=l218 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 400 1980 0 1 {name=l219 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 440 1950 0 0 {name=l220 sig_type=std_logic lab=lx2}
C {devices/lab_pin.sym} 440 1980 0 0 {name=l221 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS} 460 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1980 0 0 {name=Mlcn1 L=0.15 W=0.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1950 0 0 {name=l222 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 820 1980 0 1 {name=l223 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 860 2010 0 0 {name=l224 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1980 0 0 {name=l225 sig_type=std_logic lab=vss}
T {cross-coupled NMOS} 880 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1980 0 0 {name=Mlcn2 L=0.15 W=0.5 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1950 0 0 {name=l226 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 1240 1980 0 1 {name=l227 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 1280 2010 0 0 {name=l228 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1980 0 0 {name=l229 sig_type=std_logic lab=vss}
T {cross-coupled NMOS} 1300 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1980 0 0 {name=Mlrx1 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1950 0 0 {name=l230 sig_type=std_logic lab=lx1}
C {devices/lab_pin.sym} 1660 1980 0 1 {name=l231 sig_type=std_logic lab=strn}
C {devices/lab_pin.sym} 1700 2010 0 0 {name=l232 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 1980 0 0 {name=l233 sig_type=std_logic lab=vss}
T {reset while the strobe is low} 1720 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1980 0 0 {name=Mlrx2 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1950 0 0 {name=l234 sig_type=std_logic lab=lx2}
C {devices/lab_pin.sym} 2080 1980 0 1 {name=l235 sig_type=std_logic lab=strn}
C {devices/lab_pin.sym} 2120 2010 0 0 {name=l236 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1980 0 0 {name=l237 sig_type=std_logic lab=vss}
T {reset while the strobe is low} 2140 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=Mlro1 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l238 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} -20 2200 0 1 {name=l239 sig_type=std_logic lab=strn}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l240 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l241 sig_type=std_logic lab=vss}
T {reset while the strobe is low} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2200 0 0 {name=Mlro2 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2170 0 0 {name=l242 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 400 2200 0 1 {name=l243 sig_type=std_logic lab=strn}
C {devices/lab_pin.sym} 440 2230 0 0 {name=l244 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 2200 0 0 {name=l245 sig_type=std_logic lab=vss}
T {reset while the strobe is low} 460 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2200 0 0 {name=Mitail L=0.15 W=2 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2170 0 0 {name=l246 sig_type=std_logic lab=ti}
C {devices/lab_pin.sym} 820 2200 0 1 {name=l247 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 860 2230 0 0 {name=l248 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2200 0 0 {name=l249 sig_type=std_logic lab=vss}
T {strobe-driven tail} 880 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2200 0 0 {name=Mi1 L=0.5 W=4 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2170 0 0 {name=l250 sig_type=std_logic lab=xi1}
C {devices/lab_pin.sym} 1240 2200 0 1 {name=l251 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1280 2230 0 0 {name=l252 sig_type=std_logic lab=ti}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l253 sig_type=std_logic lab=vss}
T {sigma(Vos) near 3 mV, harmless in the incremental loop} 1300 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2200 0 0 {name=Mi2 L=0.5 W=4 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2170 0 0 {name=l254 sig_type=std_logic lab=xi2}
C {devices/lab_pin.sym} 1660 2200 0 1 {name=l255 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1700 2230 0 0 {name=l256 sig_type=std_logic lab=ti}
C {devices/lab_pin.sym} 1700 2200 0 0 {name=l257 sig_type=std_logic lab=vss}
T {matched to XMi1} 1720 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2200 0 0 {name=Min1 L=0.15 W=1 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2170 0 0 {name=l258 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 2080 2200 0 1 {name=l259 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 2120 2230 0 0 {name=l260 sig_type=std_logic lab=xi1}
C {devices/lab_pin.sym} 2120 2200 0 0 {name=l261 sig_type=std_logic lab=vss}
T {cross-coupled NMOS} 2140 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2420 0 0 {name=Min2 L=0.15 W=1 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l262 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} -20 2420 0 1 {name=l263 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l264 sig_type=std_logic lab=xi2}
C {devices/lab_pin.sym} 20 2420 0 0 {name=l265 sig_type=std_logic lab=vss}
T {cross-coupled NMOS} 40 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2420 0 0 {name=Mip1 L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2450 0 0 {name=l266 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 400 2420 0 1 {name=l267 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 440 2390 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 2420 0 0 {name=l269 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS} 460 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2420 0 0 {name=Mip2 L=0.15 W=1 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2450 0 0 {name=l270 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 820 2420 0 1 {name=l271 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 860 2390 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 2420 0 0 {name=l273 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS} 880 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2420 0 0 {name=Mro1 L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2450 0 0 {name=l274 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 1240 2420 0 1 {name=l275 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1280 2390 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 2420 0 0 {name=l277 sig_type=std_logic lab=vdd}
T {precharge while the strobe is low} 1300 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2420 0 0 {name=Mro2 L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2450 0 0 {name=l278 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 1660 2420 0 1 {name=l279 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1700 2390 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 2420 0 0 {name=l281 sig_type=std_logic lab=vdd}
T {precharge while the strobe is low} 1720 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2420 0 0 {name=Mrx1 L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2450 0 0 {name=l282 sig_type=std_logic lab=xi1}
C {devices/lab_pin.sym} 2080 2420 0 1 {name=l283 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2120 2390 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 2420 0 0 {name=l285 sig_type=std_logic lab=vdd}
T {precharge, so no charge is left from the last decision} 2140 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=Mrx2 L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l286 sig_type=std_logic lab=xi2}
C {devices/lab_pin.sym} -20 2640 0 1 {name=l287 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 2610 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2640 0 0 {name=l289 sig_type=std_logic lab=vdd}
T {precharge, so no charge is left from the last decision} 40 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2640 0 0 {name=Msi1n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2610 0 0 {name=l290 sig_type=std_logic lab=si1}
C {devices/lab_pin.sym} 400 2640 0 1 {name=l291 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 440 2670 0 0 {name=l292 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 2640 0 0 {name=l293 sig_type=std_logic lab=vss}
T {inverter, equal load on both outputs} 460 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2640 0 0 {name=Msi1p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2670 0 0 {name=l294 sig_type=std_logic lab=si1}
C {devices/lab_pin.sym} 820 2640 0 1 {name=l295 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 860 2610 0 0 {name=l296 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 2640 0 0 {name=l297 sig_type=std_logic lab=vdd}
T {twice the NMOS} 880 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2640 0 0 {name=Msi2n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2610 0 0 {name=l298 sig_type=std_logic lab=si2}
C {devices/lab_pin.sym} 1240 2640 0 1 {name=l299 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 1280 2670 0 0 {name=l300 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 2640 0 0 {name=l301 sig_type=std_logic lab=vss}
T {inverter, equal load on both outputs} 1300 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2640 0 0 {name=Msi2p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2670 0 0 {name=l302 sig_type=std_logic lab=si2}
C {devices/lab_pin.sym} 1660 2640 0 1 {name=l303 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 1700 2610 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 2640 0 0 {name=l305 sig_type=std_logic lab=vdd}
T {twice the NMOS} 1720 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2640 0 0 {name=Mq1p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2670 0 0 {name=l306 sig_type=std_logic lab=qs1}
C {devices/lab_pin.sym} 2080 2640 0 1 {name=l307 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 2120 2610 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 2640 0 0 {name=l309 sig_type=std_logic lab=vdd}
T {NOR pull-up, series stack} 2140 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=Mq2p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2890 0 0 {name=l310 sig_type=std_logic lab=qs2}
C {devices/lab_pin.sym} -20 2860 0 1 {name=l311 sig_type=std_logic lab=si2}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l312 sig_type=std_logic lab=qs1}
C {devices/lab_pin.sym} 20 2860 0 0 {name=l313 sig_type=std_logic lab=vdd}
T {NOR pull-up, series stack} 40 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2860 0 0 {name=Mq3p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2890 0 0 {name=l314 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 400 2860 0 1 {name=l315 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 440 2830 0 0 {name=l316 sig_type=std_logic lab=qs2}
C {devices/lab_pin.sym} 440 2860 0 0 {name=l317 sig_type=std_logic lab=vdd}
T {NOR pull-up, series stack} 460 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2860 0 0 {name=Mq1n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2830 0 0 {name=l318 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 820 2860 0 1 {name=l319 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 860 2890 0 0 {name=l320 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2860 0 0 {name=l321 sig_type=std_logic lab=vss}
T {NOR pull-down} 880 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2860 0 0 {name=Mq2n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2830 0 0 {name=l322 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1240 2860 0 1 {name=l323 sig_type=std_logic lab=si2}
C {devices/lab_pin.sym} 1280 2890 0 0 {name=l324 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 2860 0 0 {name=l325 sig_type=std_logic lab=vss}
T {NOR pull-down} 1300 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2860 0 0 {name=Mq3n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2830 0 0 {name=l326 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1660 2860 0 1 {name=l327 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1700 2890 0 0 {name=l328 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 2860 0 0 {name=l329 sig_type=std_logic lab=vss}
T {NOR pull-down} 1720 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2860 0 0 {name=Mqn1p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2890 0 0 {name=l330 sig_type=std_logic lab=qns1}
C {devices/lab_pin.sym} 2080 2860 0 1 {name=l331 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 2120 2830 0 0 {name=l332 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 2860 0 0 {name=l333 sig_type=std_logic lab=vdd}
T {NOR pull-up, series stack} 2140 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3080 0 0 {name=Mqn2p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3110 0 0 {name=l334 sig_type=std_logic lab=qns2}
C {devices/lab_pin.sym} -20 3080 0 1 {name=l335 sig_type=std_logic lab=si1}
C {devices/lab_pin.sym} 20 3050 0 0 {name=l336 sig_type=std_logic lab=qns1}
C {devices/lab_pin.sym} 20 3080 0 0 {name=l337 sig_type=std_logic lab=vdd}
T {NOR pull-up, series stack} 40 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3080 0 0 {name=Mqn3p L=0.15 W=0.84 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3110 0 0 {name=l338 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 400 3080 0 1 {name=l339 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 440 3050 0 0 {name=l340 sig_type=std_logic lab=qns2}
C {devices/lab_pin.sym} 440 3080 0 0 {name=l341 sig_type=std_logic lab=vdd}
T {NOR pull-up, series stack} 460 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3080 0 0 {name=Mqn1n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3050 0 0 {name=l342 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 820 3080 0 1 {name=l343 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 860 3110 0 0 {name=l344 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 3080 0 0 {name=l345 sig_type=std_logic lab=vss}
T {NOR pull-down} 880 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3080 0 0 {name=Mqn2n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3050 0 0 {name=l346 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1240 3080 0 1 {name=l347 sig_type=std_logic lab=si1}
C {devices/lab_pin.sym} 1280 3110 0 0 {name=l348 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 3080 0 0 {name=l349 sig_type=std_logic lab=vss}
T {NOR pull-down} 1300 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3080 0 0 {name=Mqn3n L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3050 0 0 {name=l350 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1660 3080 0 1 {name=l351 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1700 3110 0 0 {name=l352 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 3080 0 0 {name=l353 sig_type=std_logic lab=vss}
T {NOR pull-down} 1720 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3080 0 0 {name=Mdn L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3050 0 0 {name=l354 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 2080 3080 0 1 {name=l355 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 2120 3110 0 0 {name=l356 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 3080 0 0 {name=l357 sig_type=std_logic lab=vss}
T {2 ns into 60 fF} 2140 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=Mdp L=0.15 W=1.68 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l358 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -20 3300 0 1 {name=l359 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l360 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l361 sig_type=std_logic lab=vdd}
T {twice the NMOS} 40 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3300 0 0 {name=Mdbn L=0.15 W=0.84 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3270 0 0 {name=l362 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 400 3300 0 1 {name=l363 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 440 3330 0 0 {name=l364 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 3300 0 0 {name=l365 sig_type=std_logic lab=vss}
T {2 ns into 60 fF} 460 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3300 0 0 {name=Mdbp L=0.15 W=1.68 mult=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3330 0 0 {name=l366 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 820 3300 0 1 {name=l367 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 860 3270 0 0 {name=l368 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 3300 0 0 {name=l369 sig_type=std_logic lab=vdd}
T {twice the NMOS} 880 3340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 3300 0 0 {name=Cwirepa1 value=2f}
C {devices/lab_pin.sym} 1260 3270 0 0 {name=l370 sig_type=std_logic lab=pa1}
C {devices/lab_pin.sym} 1260 3330 0 0 {name=l371 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1680 3300 0 0 {name=Cwirepa2 value=2f}
C {devices/lab_pin.sym} 1680 3270 0 0 {name=l372 sig_type=std_logic lab=pa2}
C {devices/lab_pin.sym} 1680 3330 0 0 {name=l373 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2100 3300 0 0 {name=Cwiredacp value=1f}
C {devices/lab_pin.sym} 2100 3270 0 0 {name=l374 sig_type=std_logic lab=dacp}
C {devices/lab_pin.sym} 2100 3330 0 0 {name=l375 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 3520 0 0 {name=Cwiredacn value=1f}
C {devices/lab_pin.sym} 0 3490 0 0 {name=l376 sig_type=std_logic lab=dacn}
C {devices/lab_pin.sym} 0 3550 0 0 {name=l377 sig_type=std_logic lab=vss}
C {devices/capa.sym} 420 3520 0 0 {name=Cwirestrn value=3f}
C {devices/lab_pin.sym} 420 3490 0 0 {name=l378 sig_type=std_logic lab=strn}
C {devices/lab_pin.sym} 420 3550 0 0 {name=l379 sig_type=std_logic lab=vss}
C {devices/capa.sym} 840 3520 0 0 {name=Cwireck value=3f}
C {devices/lab_pin.sym} 840 3490 0 0 {name=l380 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 840 3550 0 0 {name=l381 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1260 3520 0 0 {name=Cwireinp value=1f}
C {devices/lab_pin.sym} 1260 3490 0 0 {name=l382 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1260 3550 0 0 {name=l383 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1680 3520 0 0 {name=Cwireinn value=1f}
C {devices/lab_pin.sym} 1680 3490 0 0 {name=l384 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1680 3550 0 0 {name=l385 sig_type=std_logic lab=vss}
