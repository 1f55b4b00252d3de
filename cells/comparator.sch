v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -2080 -760 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -2080 760 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -1380 -420 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -1380 280 0 0 {name=p3 lab=inn}
C {devices/ipin.sym} -1380 -160 0 0 {name=p4 lab=dacp}
C {devices/ipin.sym} -1380 540 0 0 {name=p5 lab=dacn}
C {devices/ipin.sym} -2040 -440 0 0 {name=p6 lab=sel}
C {devices/ipin.sym} -2040 200 0 0 {name=p7 lab=ph1}
C {devices/ipin.sym} -2040 360 0 0 {name=p8 lab=ph2}
C {devices/ipin.sym} -760 260 0 0 {name=p9 lab=ib}
C {devices/opin.sym} 3020 -180 0 0 {name=p10 lab=d}
C {devices/opin.sym} 3020 420 0 0 {name=p11 lab=db}
N -2080 -760 3060 -760 {lab=vdd}
N -2080 760 3060 760 {lab=vss}
T {Latched comparator} -1720 -1100 0 0 0.6 0.6 {}
T {One input pair for both stages: sel picks the integrator outputs (strobe on ph1) or the SAR top plates (strobe on ph2).} -1720 -1030 0 0 0.3 0.3 {}
T {Dynamic first stage, inverter latch, exclusive set and reset into a NOR SR latch, so d moves only to a decided value.} -1720 -990 0 0 0.3 0.3 {}
T {select buffers,
static within a cycle} -2040 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1940 -500 0 0 {name=Mselnp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1920 -500 -1890 -500 {lab=vdd}
C {devices/lab_pin.sym} -1890 -500 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1940 -380 0 0 {name=Mseln L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1920 -380 -1890 -380 {lab=vss}
C {devices/lab_pin.sym} -1890 -380 0 0 {name=l2 sig_type=std_logic lab=vss}
N -1920 -530 -1920 -550 {lab=vdd}
C {devices/lab_pin.sym} -1920 -550 0 0 {name=l3 sig_type=std_logic lab=vdd}
N -1920 -350 -1920 -330 {lab=vss}
C {devices/lab_pin.sym} -1920 -330 0 0 {name=l4 sig_type=std_logic lab=vss}
N -1960 -500 -1960 -440 {lab=sel}
N -1960 -440 -1960 -380 {lab=sel}
N -2000 -440 -1960 -440 {lab=sel}
N -1920 -470 -1920 -440 {lab=seln}
N -1920 -440 -1920 -410 {lab=seln}
N -1920 -440 -1880 -440 {lab=seln}
C {devices/lab_pin.sym} -1880 -440 0 0 {name=l5 sig_type=std_logic lab=seln}
N -2040 -440 -2000 -440 {lab=sel}
C {sky130_fd_pr/pfet_01v8.sym} -1760 -500 0 0 {name=Mselpp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1740 -500 -1710 -500 {lab=vdd}
C {devices/lab_pin.sym} -1710 -500 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1760 -380 0 0 {name=Mselp L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1740 -380 -1710 -380 {lab=vss}
C {devices/lab_pin.sym} -1710 -380 0 0 {name=l7 sig_type=std_logic lab=vss}
N -1740 -530 -1740 -550 {lab=vdd}
C {devices/lab_pin.sym} -1740 -550 0 0 {name=l8 sig_type=std_logic lab=vdd}
N -1740 -350 -1740 -330 {lab=vss}
C {devices/lab_pin.sym} -1740 -330 0 0 {name=l9 sig_type=std_logic lab=vss}
N -1780 -500 -1780 -440 {lab=seln}
N -1780 -440 -1780 -380 {lab=seln}
N -1820 -440 -1780 -440 {lab=seln}
N -1740 -470 -1740 -440 {lab=selp}
N -1740 -440 -1740 -410 {lab=selp}
N -1740 -440 -1700 -440 {lab=selp}
C {devices/lab_pin.sym} -1700 -440 0 0 {name=l10 sig_type=std_logic lab=selp}
N -1880 -440 -1820 -440 {lab=seln}
T {minimum inverters, PMOS twice the NMOS} -2040 -300 0 0 0.15 0.15 {}
T {strobe = ph1 and not sel, or ph2 and sel} -2040 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1900 -60 0 0 {name=Mao5 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1880 -60 -1850 -60 {lab=vdd}
C {devices/lab_pin.sym} -1850 -60 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1780 -60 0 0 {name=Mao6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1760 -60 -1730 -60 {lab=vdd}
C {devices/lab_pin.sym} -1730 -60 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1900 40 0 0 {name=Mao7 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1880 40 -1850 40 {lab=vdd}
C {devices/lab_pin.sym} -1850 40 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1780 40 0 0 {name=Mao8 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1760 40 -1730 40 {lab=vdd}
C {devices/lab_pin.sym} -1730 40 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1900 160 0 0 {name=Mao2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1880 160 -1850 160 {lab=vss}
C {devices/lab_pin.sym} -1850 160 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1900 240 0 0 {name=Mao1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1880 240 -1850 240 {lab=vss}
C {devices/lab_pin.sym} -1850 240 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1780 160 0 0 {name=Mao4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1760 160 -1730 160 {lab=vss}
C {devices/lab_pin.sym} -1730 160 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1780 240 0 0 {name=Mao3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1760 240 -1730 240 {lab=vss}
C {devices/lab_pin.sym} -1730 240 0 0 {name=l18 sig_type=std_logic lab=vss}
N -1880 -90 -1880 -110 {lab=vdd}
C {devices/lab_pin.sym} -1880 -110 0 0 {name=l19 sig_type=std_logic lab=vdd}
N -1760 -90 -1760 -110 {lab=vdd}
C {devices/lab_pin.sym} -1760 -110 0 0 {name=l20 sig_type=std_logic lab=vdd}
N -1880 -30 -1880 -10 {lab=ao5}
N -1880 -10 -1880 10 {lab=ao5}
N -1880 -10 -1760 -10 {lab=ao5}
N -1760 -30 -1760 -10 {lab=ao5}
N -1760 -10 -1760 10 {lab=ao5}
N -1880 70 -1880 90 {lab=strn}
N -1880 90 -1880 130 {lab=strn}
N -1880 90 -1760 90 {lab=strn}
N -1760 70 -1760 90 {lab=strn}
N -1760 90 -1760 130 {lab=strn}
N -1760 90 -1680 90 {lab=strn}
N -1880 190 -1880 210 {lab=ao1}
N -1760 190 -1760 210 {lab=ao3}
C {devices/lab_pin.sym} -1880 210 0 0 {name=l21 sig_type=std_logic lab=ao1}
C {devices/lab_pin.sym} -1760 210 0 0 {name=l22 sig_type=std_logic lab=ao3}
C {devices/lab_pin.sym} -1880 -10 0 1 {name=l23 sig_type=std_logic lab=ao5}
N -1880 270 -1880 290 {lab=vss}
C {devices/lab_pin.sym} -1880 290 0 0 {name=l24 sig_type=std_logic lab=vss}
N -1760 270 -1760 290 {lab=vss}
C {devices/lab_pin.sym} -1760 290 0 0 {name=l25 sig_type=std_logic lab=vss}
N -2040 200 -1940 200 {lab=ph1}
N -1940 200 -1940 240 {lab=ph1}
N -1940 240 -1920 240 {lab=ph1}
C {devices/lab_pin.sym} -1940 200 0 0 {name=l26 sig_type=std_logic lab=ph1}
N -2040 360 -1820 360 {lab=ph2}
N -1820 360 -1820 240 {lab=ph2}
N -1820 240 -1800 240 {lab=ph2}
N -1920 -60 -1960 -60 {lab=ph1}
C {devices/lab_pin.sym} -1960 -60 0 1 {name=l27 sig_type=std_logic lab=ph1}
N -1800 -60 -1840 -60 {lab=seln}
C {devices/lab_pin.sym} -1840 -60 0 1 {name=l28 sig_type=std_logic lab=seln}
N -1920 40 -1960 40 {lab=ph2}
C {devices/lab_pin.sym} -1960 40 0 1 {name=l29 sig_type=std_logic lab=ph2}
N -1800 40 -1840 40 {lab=selp}
C {devices/lab_pin.sym} -1840 40 0 1 {name=l30 sig_type=std_logic lab=selp}
N -1920 160 -1960 160 {lab=seln}
C {devices/lab_pin.sym} -1960 160 0 1 {name=l31 sig_type=std_logic lab=seln}
N -1800 160 -1840 160 {lab=selp}
C {devices/lab_pin.sym} -1840 160 0 1 {name=l32 sig_type=std_logic lab=selp}
T {AOI22, series NMOS at twice the minimum width} -2040 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1600 30 0 0 {name=Mstrp L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1580 30 -1550 30 {lab=vdd}
C {devices/lab_pin.sym} -1550 30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1600 150 0 0 {name=Mstrn L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1580 150 -1550 150 {lab=vss}
C {devices/lab_pin.sym} -1550 150 0 0 {name=l34 sig_type=std_logic lab=vss}
N -1580 0 -1580 -20 {lab=vdd}
C {devices/lab_pin.sym} -1580 -20 0 0 {name=l35 sig_type=std_logic lab=vdd}
N -1580 180 -1580 200 {lab=vss}
C {devices/lab_pin.sym} -1580 200 0 0 {name=l36 sig_type=std_logic lab=vss}
N -1620 30 -1620 90 {lab=strn}
N -1620 90 -1620 150 {lab=strn}
N -1660 90 -1620 90 {lab=strn}
N -1580 60 -1580 90 {lab=str}
N -1580 90 -1580 120 {lab=str}
N -1580 90 -1540 90 {lab=str}
C {devices/lab_pin.sym} -1540 90 0 0 {name=l37 sig_type=std_logic lab=str}
N -1680 90 -1660 90 {lab=strn}
C {devices/lab_pin.sym} -1680 90 0 0 {name=l38 sig_type=std_logic lab=strn}
T {drives the tail switch
and the drain resets} -1660 220 0 0 0.15 0.15 {}
T {input selection, switched only
at STEP while the strobe is low} -1380 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1180 -370 0 0 {name=Mtin L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1160 -370 -1130 -370 {lab=vss}
C {devices/lab_pin.sym} -1130 -370 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1020 -370 0 0 {name=Mtip L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1000 -370 -970 -370 {lab=vdd}
C {devices/lab_pin.sym} -970 -370 0 0 {name=l40 sig_type=std_logic lab=vdd}
N -1160 -400 -1160 -420 {lab=inp}
N -1160 -420 -1000 -420 {lab=inp}
N -1000 -420 -1000 -400 {lab=inp}
N -1160 -340 -1160 -320 {lab=gp}
N -1160 -320 -1000 -320 {lab=gp}
N -1000 -320 -1000 -340 {lab=gp}
N -1200 -370 -1240 -370 {lab=seln}
C {devices/lab_pin.sym} -1240 -370 0 1 {name=l41 sig_type=std_logic lab=seln}
N -1040 -370 -1080 -370 {lab=selp}
C {devices/lab_pin.sym} -1080 -370 0 1 {name=l42 sig_type=std_logic lab=selp}
T {integrator side, on while sel is low} -1220 -300 0 0 0.15 0.15 {}
N -1380 -420 -1320 -420 {lab=inp}
N -1320 -420 -1160 -420 {lab=inp}
C {sky130_fd_pr/nfet_01v8.sym} -1180 -110 0 0 {name=Mtdn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1160 -110 -1130 -110 {lab=vss}
C {devices/lab_pin.sym} -1130 -110 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1020 -110 0 0 {name=Mtdp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1000 -110 -970 -110 {lab=vdd}
C {devices/lab_pin.sym} -970 -110 0 0 {name=l44 sig_type=std_logic lab=vdd}
N -1160 -140 -1160 -160 {lab=dacp}
N -1160 -160 -1000 -160 {lab=dacp}
N -1000 -160 -1000 -140 {lab=dacp}
N -1160 -80 -1160 -60 {lab=gp}
N -1160 -60 -1000 -60 {lab=gp}
N -1000 -60 -1000 -80 {lab=gp}
N -1200 -110 -1240 -110 {lab=selp}
C {devices/lab_pin.sym} -1240 -110 0 1 {name=l45 sig_type=std_logic lab=selp}
N -1040 -110 -1080 -110 {lab=seln}
C {devices/lab_pin.sym} -1080 -110 0 1 {name=l46 sig_type=std_logic lab=seln}
T {top-plate side, on while sel is high} -1220 -40 0 0 0.15 0.15 {}
N -1380 -160 -1300 -160 {lab=dacp}
N -1300 -160 -1160 -160 {lab=dacp}
N -1000 -320 -960 -320 {lab=gp}
N -960 -320 -960 -60 {lab=gp}
N -1000 -60 -960 -60 {lab=gp}
N -960 -60 -960 0 {lab=gp}
C {sky130_fd_pr/nfet_01v8.sym} -1180 330 0 0 {name=Mtjn L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1160 330 -1130 330 {lab=vss}
C {devices/lab_pin.sym} -1130 330 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1020 330 0 0 {name=Mtjp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1000 330 -970 330 {lab=vdd}
C {devices/lab_pin.sym} -970 330 0 0 {name=l48 sig_type=std_logic lab=vdd}
N -1160 300 -1160 280 {lab=inn}
N -1160 280 -1000 280 {lab=inn}
N -1000 280 -1000 300 {lab=inn}
N -1160 360 -1160 380 {lab=gn}
N -1160 380 -1000 380 {lab=gn}
N -1000 380 -1000 360 {lab=gn}
N -1200 330 -1240 330 {lab=seln}
C {devices/lab_pin.sym} -1240 330 0 1 {name=l49 sig_type=std_logic lab=seln}
N -1040 330 -1080 330 {lab=selp}
C {devices/lab_pin.sym} -1080 330 0 1 {name=l50 sig_type=std_logic lab=selp}
N -1380 280 -1320 280 {lab=inn}
N -1320 280 -1160 280 {lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} -1180 590 0 0 {name=Mten L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1160 590 -1130 590 {lab=vss}
C {devices/lab_pin.sym} -1130 590 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1020 590 0 0 {name=Mtep L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1000 590 -970 590 {lab=vdd}
C {devices/lab_pin.sym} -970 590 0 0 {name=l52 sig_type=std_logic lab=vdd}
N -1160 560 -1160 540 {lab=dacn}
N -1160 540 -1000 540 {lab=dacn}
N -1000 540 -1000 560 {lab=dacn}
N -1160 620 -1160 640 {lab=gn}
N -1160 640 -1000 640 {lab=gn}
N -1000 640 -1000 620 {lab=gn}
N -1200 590 -1240 590 {lab=selp}
C {devices/lab_pin.sym} -1240 590 0 1 {name=l53 sig_type=std_logic lab=selp}
N -1040 590 -1080 590 {lab=seln}
C {devices/lab_pin.sym} -1080 590 0 1 {name=l54 sig_type=std_logic lab=seln}
N -1380 540 -1300 540 {lab=dacn}
N -1300 540 -1160 540 {lab=dacn}
N -1000 380 -960 380 {lab=gn}
N -960 380 -960 640 {lab=gn}
N -1000 640 -960 640 {lab=gn}
N -960 380 -900 380 {lab=gn}
C {devices/lab_pin.sym} -900 380 0 0 {name=l55 sig_type=std_logic lab=gn}
T {2 um, L = 0.15 um, N and P} -1380 700 0 0 0.15 0.15 {}
C {devices/capa.sym} -1320 -330 0 0 {name=Cwireinp m=1 value=1f}
N -1320 -420 -1320 -360 {lab=inp}
C {devices/lab_pin.sym} -1320 -300 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1300 -70 0 0 {name=Cwiredacp m=1 value=1f}
N -1300 -160 -1300 -100 {lab=dacp}
C {devices/lab_pin.sym} -1300 -40 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1320 370 0 0 {name=Cwireinn m=1 value=1f}
N -1320 280 -1320 340 {lab=inn}
C {devices/lab_pin.sym} -1320 400 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1300 630 0 0 {name=Cwiredacn m=1 value=1f}
N -1300 540 -1300 600 {lab=dacn}
C {devices/lab_pin.sym} -1300 660 0 0 {name=l59 sig_type=std_logic lab=vss}
T {first stage: integrates on its drains while the strobe
is high, drains reset to vdd while it is low} -780 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -520 0 0 0 {name=Min1 L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N -500 0 -470 0 {lab=vss}
C {devices/lab_pin.sym} -470 0 0 0 {name=l60 sig_type=std_logic lab=vss}
T {10 um2, 1.5 mV sigma, a larger
pair loads the integrator outputs} -750 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -280 0 0 1 {name=Min2 L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N -300 0 -330 0 {lab=vss}
C {devices/lab_pin.sym} -330 0 0 1 {name=l61 sig_type=std_logic lab=vss}
T {matched to XMin1} -240 40 0 0 0.15 0.15 {}
N -960 0 -880 0 {lab=gp}
N -880 0 -540 0 {lab=gp}
C {devices/lab_pin.sym} -880 0 0 0 {name=l62 sig_type=std_logic lab=gp}
N -260 0 -200 0 {lab=gn}
C {devices/lab_pin.sym} -200 0 0 0 {name=l63 sig_type=std_logic lab=gn}
C {devices/capa.sym} -880 80 0 0 {name=Cwiregp m=1 value=2f}
N -880 0 -880 50 {lab=gp}
C {devices/lab_pin.sym} -880 110 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} -200 80 0 0 {name=Cwiregn m=1 value=2f}
N -200 0 -200 50 {lab=gn}
C {devices/lab_pin.sym} -200 110 0 0 {name=l65 sig_type=std_logic lab=vss}
N -500 30 -500 60 {lab=cs}
N -500 60 -400 60 {lab=cs}
N -300 30 -300 60 {lab=cs}
N -300 60 -400 60 {lab=cs}
C {sky130_fd_pr/nfet_01v8.sym} -420 150 0 0 {name=Mtsw L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -400 150 -370 150 {lab=vss}
C {devices/lab_pin.sym} -370 150 0 0 {name=l66 sig_type=std_logic lab=vss}
T {strobe switch above the mirror,
so the mirror source never moves} -380 140 0 0 0.15 0.15 {}
N -400 60 -400 120 {lab=cs}
C {devices/lab_pin.sym} -400 60 0 0 {name=l67 sig_type=std_logic lab=cs}
N -440 150 -480 150 {lab=str}
C {devices/lab_pin.sym} -480 150 0 1 {name=l68 sig_type=std_logic lab=str}
C {sky130_fd_pr/nfet_01v8.sym} -420 260 0 0 {name=Mtail L=2 W=32 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -400 260 -370 260 {lab=vss}
C {devices/lab_pin.sym} -370 260 0 0 {name=l69 sig_type=std_logic lab=vss}
T {sixteen times ib, so the decision
time follows the clock} -380 250 0 0 0.15 0.15 {}
N -400 180 -400 230 {lab=tx}
C {devices/lab_pin.sym} -400 230 0 0 {name=l70 sig_type=std_logic lab=tx}
N -400 290 -400 760 {lab=vss}
N -760 260 -700 260 {lab=ib}
N -700 260 -620 260 {lab=ib}
N -620 260 -440 260 {lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} -640 400 0 0 {name=Mbias L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -620 400 -590 400 {lab=vss}
C {devices/lab_pin.sym} -590 400 0 0 {name=l71 sig_type=std_logic lab=vss}
T {weak inversion at 12.5 to
100 nA, long for matching} -600 440 0 0 0.15 0.15 {}
N -620 370 -620 340 {lab=ib}
N -620 340 -620 260 {lab=ib}
N -660 400 -660 340 {lab=ib}
N -660 340 -620 340 {lab=ib}
N -620 430 -620 760 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 330 0 0 {name=Cbias W=8 L=8 MF=1 mult=1 model=cap_mim_m3_1 spiceprefix=X}
T {holds the bias
gate to vss} -880 420 0 0 0.15 0.15 {}
N -700 300 -700 260 {lab=ib}
N -700 360 -700 760 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -520 -300 0 0 {name=Mrs1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -500 -300 -470 -300 {lab=vdd}
C {devices/lab_pin.sym} -470 -300 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {resets the drain to vdd while the
strobe is low, weak so the edge
kicks di1 and the latch little} -790 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -280 -300 0 1 {name=Mrs2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -300 -300 -330 -300 {lab=vdd}
C {devices/lab_pin.sym} -330 -300 0 1 {name=l73 sig_type=std_logic lab=vdd}
N -500 -330 -500 -760 {lab=vdd}
N -300 -330 -300 -760 {lab=vdd}
N -540 -300 -580 -300 {lab=str}
C {devices/lab_pin.sym} -580 -300 0 1 {name=l74 sig_type=std_logic lab=str}
N -260 -300 -220 -300 {lab=str}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l75 sig_type=std_logic lab=str}
N -500 -270 -500 -150 {lab=di1}
N -500 -150 -500 -30 {lab=di1}
N -300 -270 -300 -150 {lab=di2}
N -300 -150 -300 -30 {lab=di2}
N -500 -150 -440 -150 {lab=di1}
C {devices/lab_pin.sym} -440 -150 0 0 {name=l76 sig_type=std_logic lab=di1}
N -300 -150 -240 -150 {lab=di2}
C {devices/lab_pin.sym} -240 -150 0 0 {name=l77 sig_type=std_logic lab=di2}
C {devices/capa.sym} -600 -120 0 0 {name=Cwiredi1 m=1 value=2f}
N -500 -150 -600 -150 {lab=di1}
C {devices/lab_pin.sym} -600 -90 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/capa.sym} -140 -120 0 0 {name=Cwiredi2 m=1 value=2f}
N -240 -150 -140 -150 {lab=di2}
C {devices/lab_pin.sym} -140 -90 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1440 190 0 0 {name=Cwirestr m=1 value=3f}
N -1540 90 -1440 90 {lab=str}
N -1440 90 -1440 160 {lab=str}
C {devices/lab_pin.sym} -1440 220 0 0 {name=l80 sig_type=std_logic lab=vss}
T {latch: one inverter a side from
the first-stage drain, cross-coupled} 200 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -640 0 0 {name=Mlt L=12 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 500 -640 530 -640 {lab=vdd}
C {devices/lab_pin.sym} 530 -640 0 0 {name=l81 sig_type=std_logic lab=vdd}
T {limits the latch to about 1 uA} 520 -660 0 0 0.15 0.15 {}
N 500 -670 500 -760 {lab=vdd}
N 460 -640 420 -640 {lab=vss}
C {devices/lab_pin.sym} 420 -640 0 1 {name=l82 sig_type=std_logic lab=vss}
N 500 -610 500 -540 {lab=lt}
C {sky130_fd_pr/pfet_01v8.sym} 380 -480 0 0 {name=Mli1 L=1.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 400 -480 430 -480 {lab=vdd}
C {devices/lab_pin.sym} 430 -480 0 0 {name=l83 sig_type=std_logic lab=vdd}
T {off while di1 is at vdd, so the
latch draws nothing before the decision} 50 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -480 0 1 {name=Mli2 L=1.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 600 -480 570 -480 {lab=vdd}
C {devices/lab_pin.sym} 570 -480 0 1 {name=l84 sig_type=std_logic lab=vdd}
N 400 -540 500 -540 {lab=lt}
N 500 -540 600 -540 {lab=lt}
C {devices/lab_pin.sym} 500 -540 0 0 {name=l85 sig_type=std_logic lab=lt}
N 400 -540 400 -510 {lab=lt}
N 600 -540 600 -510 {lab=lt}
N 360 -480 320 -480 {lab=di1}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l86 sig_type=std_logic lab=di1}
N 640 -480 680 -480 {lab=di2}
C {devices/lab_pin.sym} 680 -480 0 0 {name=l87 sig_type=std_logic lab=di2}
C {sky130_fd_pr/pfet_01v8.sym} 380 -340 0 0 {name=Mlp1 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 400 -340 430 -340 {lab=vdd}
C {devices/lab_pin.sym} 430 -340 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {cross-coupled, cuts
the losing side} 150 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -340 0 1 {name=Mlp2 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 600 -340 570 -340 {lab=vdd}
C {devices/lab_pin.sym} 570 -340 0 1 {name=l89 sig_type=std_logic lab=vdd}
N 400 -450 400 -410 {lab=lx1}
N 400 -410 400 -370 {lab=lx1}
N 600 -450 600 -410 {lab=lx2}
N 600 -410 600 -370 {lab=lx2}
N 360 -340 320 -340 {lab=o2}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l90 sig_type=std_logic lab=o2}
N 640 -340 680 -340 {lab=o1}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l91 sig_type=std_logic lab=o1}
C {devices/capa.sym} 280 -360 0 0 {name=Cwirelx1 m=1 value=1f}
N 400 -410 280 -410 {lab=lx1}
N 280 -410 280 -390 {lab=lx1}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -410 0 1 {name=l93 sig_type=std_logic lab=lx1}
C {devices/capa.sym} 720 -360 0 0 {name=Cwirelx2 m=1 value=1f}
N 600 -410 720 -410 {lab=lx2}
N 720 -410 720 -390 {lab=lx2}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -410 0 0 {name=l95 sig_type=std_logic lab=lx2}
C {sky130_fd_pr/nfet_01v8.sym} 380 -100 0 0 {name=Mlh1 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 400 -100 430 -100 {lab=vss}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l96 sig_type=std_logic lab=vss}
T {holds o1 low until di1 falls,
weak so the inverter switches
late in the integration} 50 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 1 {name=Mlh2 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 600 -100 570 -100 {lab=vss}
C {devices/lab_pin.sym} 570 -100 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 230 -100 0 0 {name=Mln1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 250 -100 280 -100 {lab=vss}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l98 sig_type=std_logic lab=vss}
T {cross-coupled, holds
the losing side low} 30 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 770 -100 0 1 {name=Mln2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 750 -100 720 -100 {lab=vss}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l99 sig_type=std_logic lab=vss}
N 360 -100 320 -100 {lab=di1}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l100 sig_type=std_logic lab=di1}
N 640 -100 680 -100 {lab=di2}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l101 sig_type=std_logic lab=di2}
N 210 -100 170 -100 {lab=o2}
C {devices/lab_pin.sym} 170 -100 0 1 {name=l102 sig_type=std_logic lab=o2}
N 790 -100 830 -100 {lab=o1}
C {devices/lab_pin.sym} 830 -100 0 0 {name=l103 sig_type=std_logic lab=o1}
N 400 -310 400 -220 {lab=o1}
N 400 -220 400 -130 {lab=o1}
N 250 -220 400 -220 {lab=o1}
N 250 -130 250 -220 {lab=o1}
N 600 -310 600 -220 {lab=o2}
N 600 -220 600 -130 {lab=o2}
N 750 -220 600 -220 {lab=o2}
N 750 -130 750 -220 {lab=o2}
C {sky130_fd_pr/nfet_01v8.sym} 80 -100 0 0 {name=Mlr1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 100 -100 130 -100 {lab=vss}
C {devices/lab_pin.sym} 130 -100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {clears o1 as the strobe falls,
before di1 rises and lifts it} -180 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -100 0 1 {name=Mlr2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 900 -100 870 -100 {lab=vss}
C {devices/lab_pin.sym} 870 -100 0 1 {name=l105 sig_type=std_logic lab=vss}
N 60 -100 20 -100 {lab=strn}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l106 sig_type=std_logic lab=strn}
N 940 -100 980 -100 {lab=strn}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l107 sig_type=std_logic lab=strn}
N 100 -130 100 -220 {lab=o1}
N 100 -220 250 -220 {lab=o1}
N 900 -130 900 -220 {lab=o2}
N 400 -70 400 760 {lab=vss}
N 600 -70 600 760 {lab=vss}
N 250 -70 250 760 {lab=vss}
N 750 -70 750 760 {lab=vss}
N 100 -70 100 760 {lab=vss}
N 900 -70 900 760 {lab=vss}
N 400 -220 460 -220 {lab=o1}
C {devices/lab_pin.sym} 460 -220 0 0 {name=l108 sig_type=std_logic lab=o1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -140 0 0 {name=Co1 W=5 L=5 MF=1 mult=1 model=cap_mim_m3_1 spiceprefix=X}
N 460 -220 520 -220 {lab=o1}
N 520 -220 520 -170 {lab=o1}
C {devices/lab_pin.sym} 520 -110 0 0 {name=l109 sig_type=std_logic lab=vss}
T {about 50 fF, so regeneration is
slower than the 10 ns step
of the conversion decks} 460 -60 0 0 0.15 0.15 {}
N 750 -220 900 -220 {lab=o2}
N 900 -220 970 -220 {lab=o2}
C {devices/lab_pin.sym} 970 -220 0 0 {name=l110 sig_type=std_logic lab=o2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -140 0 0 {name=Co2 W=5 L=5 MF=1 mult=1 model=cap_mim_m3_1 spiceprefix=X}
N 970 -220 1040 -220 {lab=o2}
N 1040 -220 1040 -170 {lab=o2}
C {devices/lab_pin.sym} 1040 -110 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/capa.sym} 460 -140 0 0 {name=Cwireo1 m=1 value=1f}
N 460 -220 460 -170 {lab=o1}
C {devices/lab_pin.sym} 460 -110 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/capa.sym} 970 -140 0 0 {name=Cwireo2 m=1 value=1f}
N 970 -220 970 -170 {lab=o2}
C {devices/lab_pin.sym} 970 -110 0 0 {name=l113 sig_type=std_logic lab=vss}
T {set = NOR(o2, not o1), reset = NOR(o1, not o2), never both high,
because the NOR threshold lies below the inverter's} 1100 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -360 0 0 {name=Mo1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1200 -360 1230 -360 {lab=vdd}
C {devices/lab_pin.sym} 1230 -360 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -240 0 0 {name=Mo1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1200 -240 1230 -240 {lab=vss}
C {devices/lab_pin.sym} 1230 -240 0 0 {name=l115 sig_type=std_logic lab=vss}
N 1200 -390 1200 -410 {lab=vdd}
C {devices/lab_pin.sym} 1200 -410 0 0 {name=l116 sig_type=std_logic lab=vdd}
N 1200 -210 1200 -190 {lab=vss}
C {devices/lab_pin.sym} 1200 -190 0 0 {name=l117 sig_type=std_logic lab=vss}
N 1160 -360 1160 -300 {lab=o1}
N 1160 -300 1160 -240 {lab=o1}
N 1120 -300 1160 -300 {lab=o1}
N 1200 -330 1200 -300 {lab=o1n}
N 1200 -300 1200 -270 {lab=o1n}
N 1200 -300 1240 -300 {lab=o1n}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l118 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l119 sig_type=std_logic lab=o1n}
C {sky130_fd_pr/pfet_01v8.sym} 1180 240 0 0 {name=Mo2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1200 240 1230 240 {lab=vdd}
C {devices/lab_pin.sym} 1230 240 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 360 0 0 {name=Mo2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1200 360 1230 360 {lab=vss}
C {devices/lab_pin.sym} 1230 360 0 0 {name=l121 sig_type=std_logic lab=vss}
N 1200 210 1200 190 {lab=vdd}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l122 sig_type=std_logic lab=vdd}
N 1200 390 1200 410 {lab=vss}
C {devices/lab_pin.sym} 1200 410 0 0 {name=l123 sig_type=std_logic lab=vss}
N 1160 240 1160 300 {lab=o2}
N 1160 300 1160 360 {lab=o2}
N 1120 300 1160 300 {lab=o2}
N 1200 270 1200 300 {lab=o2n}
N 1200 300 1200 330 {lab=o2n}
N 1200 300 1240 300 {lab=o2n}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l124 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l125 sig_type=std_logic lab=o2n}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -400 0 0 {name=Ms1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1380 -400 1410 -400 {lab=vdd}
C {devices/lab_pin.sym} 1410 -400 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -320 0 0 {name=Ms2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1380 -320 1410 -320 {lab=vdd}
C {devices/lab_pin.sym} 1410 -320 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -200 0 0 {name=Ms1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1380 -200 1410 -200 {lab=vss}
C {devices/lab_pin.sym} 1410 -200 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=Ms2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1520 -200 1550 -200 {lab=vss}
C {devices/lab_pin.sym} 1550 -200 0 0 {name=l129 sig_type=std_logic lab=vss}
N 1380 -430 1380 -450 {lab=vdd}
C {devices/lab_pin.sym} 1380 -450 0 0 {name=l130 sig_type=std_logic lab=vdd}
N 1380 -170 1380 -150 {lab=vss}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l131 sig_type=std_logic lab=vss}
N 1520 -170 1520 -150 {lab=vss}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l132 sig_type=std_logic lab=vss}
N 1380 -370 1380 -350 {lab=ss1}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l133 sig_type=std_logic lab=ss1}
N 1380 -290 1380 -260 {lab=set}
N 1380 -260 1380 -230 {lab=set}
N 1380 -260 1520 -260 {lab=set}
N 1520 -260 1520 -230 {lab=set}
N 1520 -260 1580 -260 {lab=set}
N 1340 -400 1300 -400 {lab=o2}
C {devices/lab_pin.sym} 1300 -400 0 1 {name=l134 sig_type=std_logic lab=o2}
N 1340 -200 1300 -200 {lab=o2}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l135 sig_type=std_logic lab=o2}
N 1340 -320 1300 -320 {lab=o1n}
C {devices/lab_pin.sym} 1300 -320 0 1 {name=l136 sig_type=std_logic lab=o1n}
N 1480 -200 1440 -200 {lab=o1n}
C {devices/lab_pin.sym} 1440 -200 0 1 {name=l137 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 1580 -260 0 0 {name=l138 sig_type=std_logic lab=set}
C {sky130_fd_pr/pfet_01v8.sym} 1360 200 0 0 {name=Mr1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1380 200 1410 200 {lab=vdd}
C {devices/lab_pin.sym} 1410 200 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 280 0 0 {name=Mr2p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1380 280 1410 280 {lab=vdd}
C {devices/lab_pin.sym} 1410 280 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 400 0 0 {name=Mr1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1380 400 1410 400 {lab=vss}
C {devices/lab_pin.sym} 1410 400 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=Mr2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1520 400 1550 400 {lab=vss}
C {devices/lab_pin.sym} 1550 400 0 0 {name=l142 sig_type=std_logic lab=vss}
N 1380 170 1380 150 {lab=vdd}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l143 sig_type=std_logic lab=vdd}
N 1380 430 1380 450 {lab=vss}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l144 sig_type=std_logic lab=vss}
N 1520 430 1520 450 {lab=vss}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l145 sig_type=std_logic lab=vss}
N 1380 230 1380 250 {lab=rs1}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l146 sig_type=std_logic lab=rs1}
N 1380 310 1380 340 {lab=rst}
N 1380 340 1380 370 {lab=rst}
N 1380 340 1520 340 {lab=rst}
N 1520 340 1520 370 {lab=rst}
N 1520 340 1580 340 {lab=rst}
N 1340 200 1300 200 {lab=o1}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l147 sig_type=std_logic lab=o1}
N 1340 400 1300 400 {lab=o1}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l148 sig_type=std_logic lab=o1}
N 1340 280 1300 280 {lab=o2n}
C {devices/lab_pin.sym} 1300 280 0 1 {name=l149 sig_type=std_logic lab=o2n}
N 1480 400 1440 400 {lab=o2n}
C {devices/lab_pin.sym} 1440 400 0 1 {name=l150 sig_type=std_logic lab=o2n}
C {devices/lab_pin.sym} 1580 340 0 0 {name=l151 sig_type=std_logic lab=rst}
T {minimum gates: NOR pull-ups in series at twice the NMOS width} 1100 600 0 0 0.15 0.15 {}
T {SR latch, holds d
through the reset} 1720 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -400 0 0 {name=Mq1p L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1760 -400 1790 -400 {lab=vdd}
C {devices/lab_pin.sym} 1790 -400 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -320 0 0 {name=Mq2p L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1760 -320 1790 -320 {lab=vdd}
C {devices/lab_pin.sym} 1790 -320 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -200 0 0 {name=Mq1n L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1760 -200 1790 -200 {lab=vss}
C {devices/lab_pin.sym} 1790 -200 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -200 0 0 {name=Mq2n L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1900 -200 1930 -200 {lab=vss}
C {devices/lab_pin.sym} 1930 -200 0 0 {name=l155 sig_type=std_logic lab=vss}
N 1760 -430 1760 -450 {lab=vdd}
C {devices/lab_pin.sym} 1760 -450 0 0 {name=l156 sig_type=std_logic lab=vdd}
N 1760 -170 1760 -150 {lab=vss}
C {devices/lab_pin.sym} 1760 -150 0 0 {name=l157 sig_type=std_logic lab=vss}
N 1900 -170 1900 -150 {lab=vss}
C {devices/lab_pin.sym} 1900 -150 0 0 {name=l158 sig_type=std_logic lab=vss}
N 1760 -370 1760 -350 {lab=qs1}
C {devices/lab_pin.sym} 1760 -350 0 0 {name=l159 sig_type=std_logic lab=qs1}
N 1760 -290 1760 -260 {lab=q}
N 1760 -260 1760 -230 {lab=q}
N 1760 -260 1900 -260 {lab=q}
N 1900 -260 1900 -230 {lab=q}
N 1900 -260 1960 -260 {lab=q}
N 1720 -400 1680 -400 {lab=rst}
C {devices/lab_pin.sym} 1680 -400 0 1 {name=l160 sig_type=std_logic lab=rst}
N 1720 -200 1680 -200 {lab=rst}
C {devices/lab_pin.sym} 1680 -200 0 1 {name=l161 sig_type=std_logic lab=rst}
N 1720 -320 1680 -320 {lab=qn}
C {devices/lab_pin.sym} 1680 -320 0 1 {name=l162 sig_type=std_logic lab=qn}
N 1860 -200 1820 -200 {lab=qn}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l163 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1960 -260 0 0 {name=l164 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1740 200 0 0 {name=Mqn1p L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1760 200 1790 200 {lab=vdd}
C {devices/lab_pin.sym} 1790 200 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1740 280 0 0 {name=Mqn2p L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1760 280 1790 280 {lab=vdd}
C {devices/lab_pin.sym} 1790 280 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 400 0 0 {name=Mqn1n L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1760 400 1790 400 {lab=vss}
C {devices/lab_pin.sym} 1790 400 0 0 {name=l167 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 400 0 0 {name=Mqn2n L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1900 400 1930 400 {lab=vss}
C {devices/lab_pin.sym} 1930 400 0 0 {name=l168 sig_type=std_logic lab=vss}
N 1760 170 1760 150 {lab=vdd}
C {devices/lab_pin.sym} 1760 150 0 0 {name=l169 sig_type=std_logic lab=vdd}
N 1760 430 1760 450 {lab=vss}
C {devices/lab_pin.sym} 1760 450 0 0 {name=l170 sig_type=std_logic lab=vss}
N 1900 430 1900 450 {lab=vss}
C {devices/lab_pin.sym} 1900 450 0 0 {name=l171 sig_type=std_logic lab=vss}
N 1760 230 1760 250 {lab=qns1}
C {devices/lab_pin.sym} 1760 250 0 0 {name=l172 sig_type=std_logic lab=qns1}
N 1760 310 1760 340 {lab=qn}
N 1760 340 1760 370 {lab=qn}
N 1760 340 1900 340 {lab=qn}
N 1900 340 1900 370 {lab=qn}
N 1900 340 1960 340 {lab=qn}
N 1720 200 1680 200 {lab=set}
C {devices/lab_pin.sym} 1680 200 0 1 {name=l173 sig_type=std_logic lab=set}
N 1720 400 1680 400 {lab=set}
C {devices/lab_pin.sym} 1680 400 0 1 {name=l174 sig_type=std_logic lab=set}
N 1720 280 1680 280 {lab=q}
C {devices/lab_pin.sym} 1680 280 0 1 {name=l175 sig_type=std_logic lab=q}
N 1860 400 1820 400 {lab=q}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l176 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1960 340 0 0 {name=l177 sig_type=std_logic lab=qn}
T {L = 1 um, so that q and qn carry
charge of their own} 1720 600 0 0 0.15 0.15 {}
T {drivers, 60 fF each: d rises only after q has risen,
and falls as soon as qn rises} 2140 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -360 0 0 {name=Mqbp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2180 -360 2210 -360 {lab=vdd}
C {devices/lab_pin.sym} 2210 -360 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -240 0 0 {name=Mqbn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2180 -240 2210 -240 {lab=vss}
C {devices/lab_pin.sym} 2210 -240 0 0 {name=l179 sig_type=std_logic lab=vss}
N 2180 -390 2180 -410 {lab=vdd}
C {devices/lab_pin.sym} 2180 -410 0 0 {name=l180 sig_type=std_logic lab=vdd}
N 2180 -210 2180 -190 {lab=vss}
C {devices/lab_pin.sym} 2180 -190 0 0 {name=l181 sig_type=std_logic lab=vss}
N 2140 -360 2140 -300 {lab=q}
N 2140 -300 2140 -240 {lab=q}
N 2100 -300 2140 -300 {lab=q}
N 2180 -330 2180 -300 {lab=qb}
N 2180 -300 2180 -270 {lab=qb}
N 2180 -300 2220 -300 {lab=qb}
C {devices/lab_pin.sym} 2100 -300 0 1 {name=l182 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2220 -300 0 0 {name=l183 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 2160 240 0 0 {name=Mqnbp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2180 240 2210 240 {lab=vdd}
C {devices/lab_pin.sym} 2210 240 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 360 0 0 {name=Mqnbn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2180 360 2210 360 {lab=vss}
C {devices/lab_pin.sym} 2210 360 0 0 {name=l185 sig_type=std_logic lab=vss}
N 2180 210 2180 190 {lab=vdd}
C {devices/lab_pin.sym} 2180 190 0 0 {name=l186 sig_type=std_logic lab=vdd}
N 2180 390 2180 410 {lab=vss}
C {devices/lab_pin.sym} 2180 410 0 0 {name=l187 sig_type=std_logic lab=vss}
N 2140 240 2140 300 {lab=qn}
N 2140 300 2140 360 {lab=qn}
N 2100 300 2140 300 {lab=qn}
N 2180 270 2180 300 {lab=qnb}
N 2180 300 2180 330 {lab=qnb}
N 2180 300 2220 300 {lab=qnb}
C {devices/lab_pin.sym} 2100 300 0 1 {name=l188 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l189 sig_type=std_logic lab=qnb}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -320 0 0 {name=Md1p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2420 -320 2450 -320 {lab=vdd}
C {devices/lab_pin.sym} 2450 -320 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -240 0 0 {name=Md2p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2420 -240 2450 -240 {lab=vdd}
C {devices/lab_pin.sym} 2450 -240 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -120 0 0 {name=Md1n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2420 -120 2450 -120 {lab=vss}
C {devices/lab_pin.sym} 2450 -120 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -120 0 0 {name=Md2n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2560 -120 2590 -120 {lab=vss}
C {devices/lab_pin.sym} 2590 -120 0 0 {name=l193 sig_type=std_logic lab=vss}
N 2420 -350 2420 -370 {lab=vdd}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l194 sig_type=std_logic lab=vdd}
N 2420 -90 2420 -70 {lab=vss}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l195 sig_type=std_logic lab=vss}
N 2560 -90 2560 -70 {lab=vss}
C {devices/lab_pin.sym} 2560 -70 0 0 {name=l196 sig_type=std_logic lab=vss}
N 2420 -290 2420 -270 {lab=ds1}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l197 sig_type=std_logic lab=ds1}
N 2420 -210 2420 -180 {lab=d}
N 2420 -180 2420 -150 {lab=d}
N 2420 -180 2560 -180 {lab=d}
N 2560 -180 2560 -150 {lab=d}
N 2560 -180 2620 -180 {lab=d}
N 2380 -320 2340 -320 {lab=qn}
C {devices/lab_pin.sym} 2340 -320 0 1 {name=l198 sig_type=std_logic lab=qn}
N 2380 -120 2340 -120 {lab=qn}
C {devices/lab_pin.sym} 2340 -120 0 1 {name=l199 sig_type=std_logic lab=qn}
N 2380 -240 2340 -240 {lab=qb}
C {devices/lab_pin.sym} 2340 -240 0 1 {name=l200 sig_type=std_logic lab=qb}
N 2520 -120 2480 -120 {lab=qb}
C {devices/lab_pin.sym} 2480 -120 0 1 {name=l201 sig_type=std_logic lab=qb}
N 2620 -180 3020 -180 {lab=d}
C {sky130_fd_pr/pfet_01v8.sym} 2400 280 0 0 {name=Mdb1p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2420 280 2450 280 {lab=vdd}
C {devices/lab_pin.sym} 2450 280 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 360 0 0 {name=Mdb2p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2420 360 2450 360 {lab=vdd}
C {devices/lab_pin.sym} 2450 360 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 480 0 0 {name=Mdb1n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2420 480 2450 480 {lab=vss}
C {devices/lab_pin.sym} 2450 480 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2540 480 0 0 {name=Mdb2n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2560 480 2590 480 {lab=vss}
C {devices/lab_pin.sym} 2590 480 0 0 {name=l205 sig_type=std_logic lab=vss}
N 2420 250 2420 230 {lab=vdd}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l206 sig_type=std_logic lab=vdd}
N 2420 510 2420 530 {lab=vss}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l207 sig_type=std_logic lab=vss}
N 2560 510 2560 530 {lab=vss}
C {devices/lab_pin.sym} 2560 530 0 0 {name=l208 sig_type=std_logic lab=vss}
N 2420 310 2420 330 {lab=dbs1}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l209 sig_type=std_logic lab=dbs1}
N 2420 390 2420 420 {lab=db}
N 2420 420 2420 450 {lab=db}
N 2420 420 2560 420 {lab=db}
N 2560 420 2560 450 {lab=db}
N 2560 420 2620 420 {lab=db}
N 2380 280 2340 280 {lab=q}
C {devices/lab_pin.sym} 2340 280 0 1 {name=l210 sig_type=std_logic lab=q}
N 2380 480 2340 480 {lab=q}
C {devices/lab_pin.sym} 2340 480 0 1 {name=l211 sig_type=std_logic lab=q}
N 2380 360 2340 360 {lab=qnb}
C {devices/lab_pin.sym} 2340 360 0 1 {name=l212 sig_type=std_logic lab=qnb}
N 2520 480 2480 480 {lab=qnb}
C {devices/lab_pin.sym} 2480 480 0 1 {name=l213 sig_type=std_logic lab=qnb}
N 2620 420 3020 420 {lab=db}
T {NOR drivers at twice the gate widths, 2 ns into 60 fF} 2400 560 0 0 0.15 0.15 {}
