v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -3200 -1700 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -3200 1400 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -3200 -440 0 0 {name=p2 lab=vinp}
C {devices/ipin.sym} -3200 -400 0 0 {name=p3 lab=vinn}
C {devices/ipin.sym} -3200 -320 0 0 {name=p4 lab=vrp}
C {devices/ipin.sym} -3200 -280 0 0 {name=p5 lab=vrn}
C {devices/ipin.sym} -3200 -360 0 0 {name=p6 lab=vcm}
C {devices/iopin.sym} -1740 -300 0 0 {name=p7 lab=sump}
C {devices/iopin.sym} 1740 -300 0 1 {name=p8 lab=sumn}
C {devices/iopin.sym} -1300 -300 0 0 {name=p9 lab=outp}
C {devices/iopin.sym} 1300 -300 0 1 {name=p10 lab=outn}
C {devices/ipin.sym} -2960 -1480 0 0 {name=p11 lab=ph1}
C {devices/ipin.sym} -2520 -1480 0 0 {name=p12 lab=ph1d}
C {devices/ipin.sym} -2080 -1480 0 0 {name=p13 lab=ph2}
C {devices/ipin.sym} -1640 -1480 0 0 {name=p14 lab=ph2d}
C {devices/ipin.sym} -1200 -1480 0 0 {name=p15 lab=rst}
C {devices/ipin.sym} -760 -1480 0 0 {name=p16 lab=inv0}
C {devices/ipin.sym} -320 -1480 0 0 {name=p17 lab=inv1}
C {devices/ipin.sym} 120 -1480 0 0 {name=p18 lab=inv2}
C {devices/ipin.sym} 560 -1480 0 0 {name=p19 lab=swap}
C {devices/ipin.sym} 1000 -1480 0 0 {name=p20 lab=half}
C {devices/ipin.sym} 1440 -1480 0 0 {name=p21 lab=ref_en}
C {devices/ipin.sym} 1880 -1480 0 0 {name=p22 lab=d}
C {devices/ipin.sym} 2320 -1480 0 0 {name=p23 lab=db}
T {Integrator capacitors and switches (intcap)} -3200 -1900 0 0 0.7 0.7 {}
T {The n half mirrors the p half about the centre line. Signal flows from the inputs and references at the outer edges to the summing nodes and outputs at the centre.} -3200 -1830 0 0 0.3 0.3 {}
T {Each 200 fF capacitor is four 50 fF units (4.925 um square) of the common-centroid array.} -3200 -1795 0 0 0.3 0.3 {}
N -3200 -1700 -3080 -1700 {lab=vdd}
C {devices/lab_pin.sym} -3080 -1700 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -3200 1400 -3080 1400 {lab=vss}
C {devices/lab_pin.sym} -3080 1400 0 1 {name=l2 sig_type=std_logic lab=vss}
T {Control input buffers} -3200 -1640 0 0 0.4 0.4 {}
N -2960 -1480 -2920 -1480 {lab=ph1}
C {intcap_buffer.sym} -2860 -1480 0 0 {name=xbph1}
N -2800 -1480 -2780 -1480 {lab=ph1_t}
C {devices/lab_pin.sym} -2780 -1480 0 1 {name=l3 sig_type=std_logic lab=ph1_t}
N -2860 -1440 -2860 -1420 {lab=ph1_b}
C {devices/lab_pin.sym} -2860 -1420 1 1 {name=l4 sig_type=std_logic lab=ph1_b}
N -2900 -1520 -2920 -1520 {lab=vdd}
C {devices/lab_pin.sym} -2920 -1520 0 0 {name=l5 sig_type=std_logic lab=vdd}
N -2900 -1440 -2920 -1440 {lab=vss}
C {devices/lab_pin.sym} -2920 -1440 0 0 {name=l6 sig_type=std_logic lab=vss}
T {ph1 input buffer} -2900 -1400 0 0 0.2 0.2 {}
N -2520 -1480 -2480 -1480 {lab=ph1d}
C {intcap_buffer.sym} -2420 -1480 0 0 {name=xbph1d}
N -2360 -1480 -2340 -1480 {lab=ph1d_t}
C {devices/lab_pin.sym} -2340 -1480 0 1 {name=l7 sig_type=std_logic lab=ph1d_t}
N -2420 -1440 -2420 -1420 {lab=ph1d_b}
C {devices/lab_pin.sym} -2420 -1420 1 1 {name=l8 sig_type=std_logic lab=ph1d_b}
N -2460 -1520 -2480 -1520 {lab=vdd}
C {devices/lab_pin.sym} -2480 -1520 0 0 {name=l9 sig_type=std_logic lab=vdd}
N -2460 -1440 -2480 -1440 {lab=vss}
C {devices/lab_pin.sym} -2480 -1440 0 0 {name=l10 sig_type=std_logic lab=vss}
T {ph1d input buffer} -2460 -1400 0 0 0.2 0.2 {}
N -2080 -1480 -2040 -1480 {lab=ph2}
C {intcap_buffer.sym} -1980 -1480 0 0 {name=xbph2}
N -1920 -1480 -1900 -1480 {lab=ph2_t}
C {devices/lab_pin.sym} -1900 -1480 0 1 {name=l11 sig_type=std_logic lab=ph2_t}
N -1980 -1440 -1980 -1420 {lab=ph2_b}
C {devices/lab_pin.sym} -1980 -1420 1 1 {name=l12 sig_type=std_logic lab=ph2_b}
N -2020 -1520 -2040 -1520 {lab=vdd}
C {devices/lab_pin.sym} -2040 -1520 0 0 {name=l13 sig_type=std_logic lab=vdd}
N -2020 -1440 -2040 -1440 {lab=vss}
C {devices/lab_pin.sym} -2040 -1440 0 0 {name=l14 sig_type=std_logic lab=vss}
T {ph2 input buffer} -2020 -1400 0 0 0.2 0.2 {}
N -1640 -1480 -1600 -1480 {lab=ph2d}
C {intcap_buffer.sym} -1540 -1480 0 0 {name=xbph2d}
N -1480 -1480 -1460 -1480 {lab=ph2d_t}
C {devices/lab_pin.sym} -1460 -1480 0 1 {name=l15 sig_type=std_logic lab=ph2d_t}
N -1540 -1440 -1540 -1420 {lab=ph2d_b}
C {devices/lab_pin.sym} -1540 -1420 1 1 {name=l16 sig_type=std_logic lab=ph2d_b}
N -1580 -1520 -1600 -1520 {lab=vdd}
C {devices/lab_pin.sym} -1600 -1520 0 0 {name=l17 sig_type=std_logic lab=vdd}
N -1580 -1440 -1600 -1440 {lab=vss}
C {devices/lab_pin.sym} -1600 -1440 0 0 {name=l18 sig_type=std_logic lab=vss}
T {ph2d input buffer} -1580 -1400 0 0 0.2 0.2 {}
N -1200 -1480 -1160 -1480 {lab=rst}
C {intcap_buffer.sym} -1100 -1480 0 0 {name=xbrst}
N -1040 -1480 -1020 -1480 {lab=rst_t}
C {devices/lab_pin.sym} -1020 -1480 0 1 {name=l19 sig_type=std_logic lab=rst_t}
N -1100 -1440 -1100 -1420 {lab=rst_b}
C {devices/lab_pin.sym} -1100 -1420 1 1 {name=l20 sig_type=std_logic lab=rst_b}
N -1140 -1520 -1160 -1520 {lab=vdd}
C {devices/lab_pin.sym} -1160 -1520 0 0 {name=l21 sig_type=std_logic lab=vdd}
N -1140 -1440 -1160 -1440 {lab=vss}
C {devices/lab_pin.sym} -1160 -1440 0 0 {name=l22 sig_type=std_logic lab=vss}
T {rst input buffer} -1140 -1400 0 0 0.2 0.2 {}
N -760 -1480 -720 -1480 {lab=inv0}
C {intcap_buffer.sym} -660 -1480 0 0 {name=xbinv0}
N -600 -1480 -580 -1480 {lab=inv0_t}
C {devices/lab_pin.sym} -580 -1480 0 1 {name=l23 sig_type=std_logic lab=inv0_t}
N -660 -1440 -660 -1420 {lab=inv0_b}
C {devices/lab_pin.sym} -660 -1420 1 1 {name=l24 sig_type=std_logic lab=inv0_b}
N -700 -1520 -720 -1520 {lab=vdd}
C {devices/lab_pin.sym} -720 -1520 0 0 {name=l25 sig_type=std_logic lab=vdd}
N -700 -1440 -720 -1440 {lab=vss}
C {devices/lab_pin.sym} -720 -1440 0 0 {name=l26 sig_type=std_logic lab=vss}
T {inv0 input buffer} -700 -1400 0 0 0.2 0.2 {}
N -320 -1480 -280 -1480 {lab=inv1}
C {intcap_buffer.sym} -220 -1480 0 0 {name=xbinv1}
N -160 -1480 -140 -1480 {lab=inv1_t}
C {devices/lab_pin.sym} -140 -1480 0 1 {name=l27 sig_type=std_logic lab=inv1_t}
N -220 -1440 -220 -1420 {lab=inv1_b}
C {devices/lab_pin.sym} -220 -1420 1 1 {name=l28 sig_type=std_logic lab=inv1_b}
N -260 -1520 -280 -1520 {lab=vdd}
C {devices/lab_pin.sym} -280 -1520 0 0 {name=l29 sig_type=std_logic lab=vdd}
N -260 -1440 -280 -1440 {lab=vss}
C {devices/lab_pin.sym} -280 -1440 0 0 {name=l30 sig_type=std_logic lab=vss}
T {inv1 input buffer} -260 -1400 0 0 0.2 0.2 {}
N 120 -1480 160 -1480 {lab=inv2}
C {intcap_buffer.sym} 220 -1480 0 0 {name=xbinv2}
N 280 -1480 300 -1480 {lab=inv2_t}
C {devices/lab_pin.sym} 300 -1480 0 1 {name=l31 sig_type=std_logic lab=inv2_t}
N 220 -1440 220 -1420 {lab=inv2_b}
C {devices/lab_pin.sym} 220 -1420 1 1 {name=l32 sig_type=std_logic lab=inv2_b}
N 180 -1520 160 -1520 {lab=vdd}
C {devices/lab_pin.sym} 160 -1520 0 0 {name=l33 sig_type=std_logic lab=vdd}
N 180 -1440 160 -1440 {lab=vss}
C {devices/lab_pin.sym} 160 -1440 0 0 {name=l34 sig_type=std_logic lab=vss}
T {inv2 input buffer} 180 -1400 0 0 0.2 0.2 {}
N 560 -1480 600 -1480 {lab=swap}
C {intcap_buffer.sym} 660 -1480 0 0 {name=xbswap}
N 720 -1480 740 -1480 {lab=swap_t}
C {devices/lab_pin.sym} 740 -1480 0 1 {name=l35 sig_type=std_logic lab=swap_t}
N 660 -1440 660 -1420 {lab=swap_b}
C {devices/lab_pin.sym} 660 -1420 1 1 {name=l36 sig_type=std_logic lab=swap_b}
N 620 -1520 600 -1520 {lab=vdd}
C {devices/lab_pin.sym} 600 -1520 0 0 {name=l37 sig_type=std_logic lab=vdd}
N 620 -1440 600 -1440 {lab=vss}
C {devices/lab_pin.sym} 600 -1440 0 0 {name=l38 sig_type=std_logic lab=vss}
T {swap input buffer} 620 -1400 0 0 0.2 0.2 {}
N 1000 -1480 1040 -1480 {lab=half}
C {intcap_buffer.sym} 1100 -1480 0 0 {name=xbhalf}
N 1160 -1480 1180 -1480 {lab=half_t}
C {devices/lab_pin.sym} 1180 -1480 0 1 {name=l39 sig_type=std_logic lab=half_t}
N 1100 -1440 1100 -1420 {lab=half_b}
C {devices/lab_pin.sym} 1100 -1420 1 1 {name=l40 sig_type=std_logic lab=half_b}
N 1060 -1520 1040 -1520 {lab=vdd}
C {devices/lab_pin.sym} 1040 -1520 0 0 {name=l41 sig_type=std_logic lab=vdd}
N 1060 -1440 1040 -1440 {lab=vss}
C {devices/lab_pin.sym} 1040 -1440 0 0 {name=l42 sig_type=std_logic lab=vss}
T {half input buffer} 1060 -1400 0 0 0.2 0.2 {}
N 1440 -1480 1480 -1480 {lab=ref_en}
C {intcap_buffer.sym} 1540 -1480 0 0 {name=xbrefen}
N 1600 -1480 1620 -1480 {lab=ref_en_t}
C {devices/lab_pin.sym} 1620 -1480 0 1 {name=l43 sig_type=std_logic lab=ref_en_t}
N 1540 -1440 1540 -1420 {lab=ref_en_b}
C {devices/lab_pin.sym} 1540 -1420 1 1 {name=l44 sig_type=std_logic lab=ref_en_b}
N 1500 -1520 1480 -1520 {lab=vdd}
C {devices/lab_pin.sym} 1480 -1520 0 0 {name=l45 sig_type=std_logic lab=vdd}
N 1500 -1440 1480 -1440 {lab=vss}
C {devices/lab_pin.sym} 1480 -1440 0 0 {name=l46 sig_type=std_logic lab=vss}
T {ref_en input buffer} 1500 -1400 0 0 0.2 0.2 {}
N 1880 -1480 1920 -1480 {lab=d}
C {intcap_buffer.sym} 1980 -1480 0 0 {name=xbd}
N 2040 -1480 2060 -1480 {lab=d_t}
C {devices/lab_pin.sym} 2060 -1480 0 1 {name=l47 sig_type=std_logic lab=d_t}
N 1980 -1440 1980 -1420 {lab=d_b}
C {devices/lab_pin.sym} 1980 -1420 1 1 {name=l48 sig_type=std_logic lab=d_b}
N 1940 -1520 1920 -1520 {lab=vdd}
C {devices/lab_pin.sym} 1920 -1520 0 0 {name=l49 sig_type=std_logic lab=vdd}
N 1940 -1440 1920 -1440 {lab=vss}
C {devices/lab_pin.sym} 1920 -1440 0 0 {name=l50 sig_type=std_logic lab=vss}
T {d input buffer} 1940 -1400 0 0 0.2 0.2 {}
N 2320 -1480 2360 -1480 {lab=db}
C {intcap_buffer.sym} 2420 -1480 0 0 {name=xbdb}
N 2480 -1480 2500 -1480 {lab=db_t}
C {devices/lab_pin.sym} 2500 -1480 0 1 {name=l51 sig_type=std_logic lab=db_t}
N 2420 -1440 2420 -1420 {lab=db_b}
C {devices/lab_pin.sym} 2420 -1420 1 1 {name=l52 sig_type=std_logic lab=db_b}
N 2380 -1520 2360 -1520 {lab=vdd}
C {devices/lab_pin.sym} 2360 -1520 0 0 {name=l53 sig_type=std_logic lab=vdd}
N 2380 -1440 2360 -1440 {lab=vss}
C {devices/lab_pin.sym} 2360 -1440 0 0 {name=l54 sig_type=std_logic lab=vss}
T {db input buffer} 2380 -1400 0 0 0.2 0.2 {}
T {Switch gate logic and drivers} -3200 -1340 0 0 0.4 0.4 {}
C {intcap_nor2.sym} -2860 -1180 0 0 {name=xgnsh}
N -2900 -1190 -2920 -1190 {lab=swap_t}
C {devices/lab_pin.sym} -2920 -1190 0 0 {name=l55 sig_type=std_logic lab=swap_t}
N -2900 -1170 -2920 -1170 {lab=half_t}
C {devices/lab_pin.sym} -2920 -1170 0 0 {name=l56 sig_type=std_logic lab=half_t}
N -2820 -1180 -2800 -1180 {lab=nsh}
C {devices/lab_pin.sym} -2800 -1180 0 1 {name=l57 sig_type=std_logic lab=nsh}
N -2860 -1220 -2860 -1240 {lab=vdd}
C {devices/lab_pin.sym} -2860 -1240 3 1 {name=l58 sig_type=std_logic lab=vdd}
N -2860 -1140 -2860 -1120 {lab=vss}
C {devices/lab_pin.sym} -2860 -1120 1 1 {name=l59 sig_type=std_logic lab=vss}
T {no swap, no half} -2920 -1100 0 0 0.2 0.2 {}
C {intcap_nand2.sym} -2140 -1180 0 0 {name=xgin}
N -2180 -1190 -2200 -1190 {lab=ph1d_t}
C {devices/lab_pin.sym} -2200 -1190 0 0 {name=l60 sig_type=std_logic lab=ph1d_t}
N -2180 -1170 -2200 -1170 {lab=nsh}
C {devices/lab_pin.sym} -2200 -1170 0 0 {name=l61 sig_type=std_logic lab=nsh}
N -2140 -1220 -2140 -1240 {lab=vdd}
C {devices/lab_pin.sym} -2140 -1240 3 1 {name=l62 sig_type=std_logic lab=vdd}
N -2140 -1140 -2140 -1120 {lab=vss}
C {devices/lab_pin.sym} -2140 -1120 1 1 {name=l63 sig_type=std_logic lab=vss}
N -2100 -1180 -1940 -1180 {lab=gin_b}
C {devices/lab_pin.sym} -2020 -1180 3 1 {name=l64 sig_type=std_logic lab=gin_b}
C {intcap_inv.sym} -1900 -1180 0 0 {name=xdin}
N -1860 -1180 -1840 -1180 {lab=gin}
C {devices/lab_pin.sym} -1840 -1180 0 1 {name=l65 sig_type=std_logic lab=gin}
N -1900 -1220 -1900 -1240 {lab=vdd}
C {devices/lab_pin.sym} -1900 -1240 3 1 {name=l66 sig_type=std_logic lab=vdd}
N -1900 -1140 -1900 -1120 {lab=vss}
C {devices/lab_pin.sym} -1900 -1120 1 1 {name=l67 sig_type=std_logic lab=vss}
T {direct input in ph1d} -2200 -1100 0 0 0.2 0.2 {}
T {switch driver} -1940 -1070 0 0 0.2 0.2 {}
C {intcap_nand2.sym} -1420 -1180 0 0 {name=xgsw}
N -1460 -1190 -1480 -1190 {lab=ph1d_t}
C {devices/lab_pin.sym} -1480 -1190 0 0 {name=l68 sig_type=std_logic lab=ph1d_t}
N -1460 -1170 -1480 -1170 {lab=swap_t}
C {devices/lab_pin.sym} -1480 -1170 0 0 {name=l69 sig_type=std_logic lab=swap_t}
N -1420 -1220 -1420 -1240 {lab=vdd}
C {devices/lab_pin.sym} -1420 -1240 3 1 {name=l70 sig_type=std_logic lab=vdd}
N -1420 -1140 -1420 -1120 {lab=vss}
C {devices/lab_pin.sym} -1420 -1120 1 1 {name=l71 sig_type=std_logic lab=vss}
N -1380 -1180 -1220 -1180 {lab=gsw_b}
C {devices/lab_pin.sym} -1300 -1180 3 1 {name=l72 sig_type=std_logic lab=gsw_b}
C {intcap_inv.sym} -1180 -1180 0 0 {name=xdsw}
N -1140 -1180 -1120 -1180 {lab=gsw}
C {devices/lab_pin.sym} -1120 -1180 0 1 {name=l73 sig_type=std_logic lab=gsw}
N -1180 -1220 -1180 -1240 {lab=vdd}
C {devices/lab_pin.sym} -1180 -1240 3 1 {name=l74 sig_type=std_logic lab=vdd}
N -1180 -1140 -1180 -1120 {lab=vss}
C {devices/lab_pin.sym} -1180 -1120 1 1 {name=l75 sig_type=std_logic lab=vss}
T {swapped input in ph1d} -1480 -1100 0 0 0.2 0.2 {}
T {switch driver} -1220 -1070 0 0 0.2 0.2 {}
C {intcap_nand2.sym} -700 -1180 0 0 {name=xghf}
N -740 -1190 -760 -1190 {lab=ph1d_t}
C {devices/lab_pin.sym} -760 -1190 0 0 {name=l76 sig_type=std_logic lab=ph1d_t}
N -740 -1170 -760 -1170 {lab=half_t}
C {devices/lab_pin.sym} -760 -1170 0 0 {name=l77 sig_type=std_logic lab=half_t}
N -700 -1220 -700 -1240 {lab=vdd}
C {devices/lab_pin.sym} -700 -1240 3 1 {name=l78 sig_type=std_logic lab=vdd}
N -700 -1140 -700 -1120 {lab=vss}
C {devices/lab_pin.sym} -700 -1120 1 1 {name=l79 sig_type=std_logic lab=vss}
N -660 -1180 -500 -1180 {lab=ghf_b}
C {devices/lab_pin.sym} -580 -1180 3 1 {name=l80 sig_type=std_logic lab=ghf_b}
C {intcap_inv.sym} -460 -1180 0 0 {name=xdhf}
N -420 -1180 -400 -1180 {lab=ghf}
C {devices/lab_pin.sym} -400 -1180 0 1 {name=l81 sig_type=std_logic lab=ghf}
N -460 -1220 -460 -1240 {lab=vdd}
C {devices/lab_pin.sym} -460 -1240 3 1 {name=l82 sig_type=std_logic lab=vdd}
N -460 -1140 -460 -1120 {lab=vss}
C {devices/lab_pin.sym} -460 -1120 1 1 {name=l83 sig_type=std_logic lab=vss}
T {VCM on the input plate in ph1d} -760 -1100 0 0 0.2 0.2 {}
T {switch driver} -500 -1070 0 0 0.2 0.2 {}
C {intcap_inv.sym} 20 -1180 0 0 {name=xdcmb}
N -20 -1180 -40 -1180 {lab=ph1_t}
C {devices/lab_pin.sym} -40 -1180 0 0 {name=l84 sig_type=std_logic lab=ph1_t}
N 20 -1220 20 -1240 {lab=vdd}
C {devices/lab_pin.sym} 20 -1240 3 1 {name=l85 sig_type=std_logic lab=vdd}
N 20 -1140 20 -1120 {lab=vss}
C {devices/lab_pin.sym} 20 -1120 1 1 {name=l86 sig_type=std_logic lab=vss}
N 60 -1180 220 -1180 {lab=gcm_b}
C {devices/lab_pin.sym} 140 -1180 3 1 {name=l87 sig_type=std_logic lab=gcm_b}
C {intcap_inv.sym} 260 -1180 0 0 {name=xdcm}
N 300 -1180 320 -1180 {lab=gcm}
C {devices/lab_pin.sym} 320 -1180 0 1 {name=l88 sig_type=std_logic lab=gcm}
N 260 -1220 260 -1240 {lab=vdd}
C {devices/lab_pin.sym} 260 -1240 3 1 {name=l89 sig_type=std_logic lab=vdd}
N 260 -1140 260 -1120 {lab=vss}
C {devices/lab_pin.sym} 260 -1120 1 1 {name=l90 sig_type=std_logic lab=vss}
T {ph1 top-plate driver} -40 -1100 0 0 0.2 0.2 {}
T {switch driver} 220 -1070 0 0 0.2 0.2 {}
C {intcap_nand2.sym} 740 -1180 0 0 {name=xgsum}
N 700 -1190 680 -1190 {lab=ph2_t}
C {devices/lab_pin.sym} 680 -1190 0 0 {name=l91 sig_type=std_logic lab=ph2_t}
N 700 -1170 680 -1170 {lab=ref_en_t}
C {devices/lab_pin.sym} 680 -1170 0 0 {name=l92 sig_type=std_logic lab=ref_en_t}
N 740 -1220 740 -1240 {lab=vdd}
C {devices/lab_pin.sym} 740 -1240 3 1 {name=l93 sig_type=std_logic lab=vdd}
N 740 -1140 740 -1120 {lab=vss}
C {devices/lab_pin.sym} 740 -1120 1 1 {name=l94 sig_type=std_logic lab=vss}
N 780 -1180 940 -1180 {lab=gsum_b}
C {devices/lab_pin.sym} 860 -1180 3 1 {name=l95 sig_type=std_logic lab=gsum_b}
C {intcap_inv.sym} 980 -1180 0 0 {name=xdsum}
N 1020 -1180 1040 -1180 {lab=gsum}
C {devices/lab_pin.sym} 1040 -1180 0 1 {name=l96 sig_type=std_logic lab=gsum}
N 980 -1220 980 -1240 {lab=vdd}
C {devices/lab_pin.sym} 980 -1240 3 1 {name=l97 sig_type=std_logic lab=vdd}
N 980 -1140 980 -1120 {lab=vss}
C {devices/lab_pin.sym} 980 -1120 1 1 {name=l98 sig_type=std_logic lab=vss}
T {top plate to the summing node in ph2} 680 -1100 0 0 0.2 0.2 {}
T {switch driver} 940 -1070 0 0 0.2 0.2 {}
C {intcap_nand3.sym} 1460 -1180 0 0 {name=xga}
N 1420 -1200 1400 -1200 {lab=ph2d_t}
C {devices/lab_pin.sym} 1400 -1200 0 0 {name=l99 sig_type=std_logic lab=ph2d_t}
N 1420 -1180 1400 -1180 {lab=ref_en_t}
C {devices/lab_pin.sym} 1400 -1180 0 0 {name=l100 sig_type=std_logic lab=ref_en_t}
N 1420 -1160 1400 -1160 {lab=d_t}
C {devices/lab_pin.sym} 1400 -1160 0 0 {name=l101 sig_type=std_logic lab=d_t}
N 1460 -1220 1460 -1240 {lab=vdd}
C {devices/lab_pin.sym} 1460 -1240 3 1 {name=l102 sig_type=std_logic lab=vdd}
N 1460 -1140 1460 -1120 {lab=vss}
C {devices/lab_pin.sym} 1460 -1120 1 1 {name=l103 sig_type=std_logic lab=vss}
N 1500 -1180 1660 -1180 {lab=ga_b}
C {devices/lab_pin.sym} 1580 -1180 3 1 {name=l104 sig_type=std_logic lab=ga_b}
C {intcap_inv.sym} 1700 -1180 0 0 {name=xda}
N 1740 -1180 1760 -1180 {lab=ga}
C {devices/lab_pin.sym} 1760 -1180 0 1 {name=l105 sig_type=std_logic lab=ga}
N 1700 -1220 1700 -1240 {lab=vdd}
C {devices/lab_pin.sym} 1700 -1240 3 1 {name=l106 sig_type=std_logic lab=vdd}
N 1700 -1140 1700 -1120 {lab=vss}
C {devices/lab_pin.sym} 1700 -1120 1 1 {name=l107 sig_type=std_logic lab=vss}
T {reference for d high in ph2d} 1400 -1100 0 0 0.2 0.2 {}
T {switch driver} 1660 -1070 0 0 0.2 0.2 {}
C {intcap_nand3.sym} 2180 -1180 0 0 {name=xgb}
N 2140 -1200 2120 -1200 {lab=ph2d_t}
C {devices/lab_pin.sym} 2120 -1200 0 0 {name=l108 sig_type=std_logic lab=ph2d_t}
N 2140 -1180 2120 -1180 {lab=ref_en_t}
C {devices/lab_pin.sym} 2120 -1180 0 0 {name=l109 sig_type=std_logic lab=ref_en_t}
N 2140 -1160 2120 -1160 {lab=db_t}
C {devices/lab_pin.sym} 2120 -1160 0 0 {name=l110 sig_type=std_logic lab=db_t}
N 2180 -1220 2180 -1240 {lab=vdd}
C {devices/lab_pin.sym} 2180 -1240 3 1 {name=l111 sig_type=std_logic lab=vdd}
N 2180 -1140 2180 -1120 {lab=vss}
C {devices/lab_pin.sym} 2180 -1120 1 1 {name=l112 sig_type=std_logic lab=vss}
N 2220 -1180 2380 -1180 {lab=gb_b}
C {devices/lab_pin.sym} 2300 -1180 3 1 {name=l113 sig_type=std_logic lab=gb_b}
C {intcap_inv.sym} 2420 -1180 0 0 {name=xdb}
N 2460 -1180 2480 -1180 {lab=gb}
C {devices/lab_pin.sym} 2480 -1180 0 1 {name=l114 sig_type=std_logic lab=gb}
N 2420 -1220 2420 -1240 {lab=vdd}
C {devices/lab_pin.sym} 2420 -1240 3 1 {name=l115 sig_type=std_logic lab=vdd}
N 2420 -1140 2420 -1120 {lab=vss}
C {devices/lab_pin.sym} 2420 -1120 1 1 {name=l116 sig_type=std_logic lab=vss}
T {reference for d low in ph2d} 2120 -1100 0 0 0.2 0.2 {}
T {switch driver} 2380 -1070 0 0 0.2 0.2 {}
C {intcap_nor2.sym} -2860 -880 0 0 {name=xgsr}
N -2900 -890 -2920 -890 {lab=rst_t}
C {devices/lab_pin.sym} -2920 -890 0 0 {name=l117 sig_type=std_logic lab=rst_t}
N -2900 -870 -2920 -870 {lab=inv1_t}
C {devices/lab_pin.sym} -2920 -870 0 0 {name=l118 sig_type=std_logic lab=inv1_t}
N -2860 -920 -2860 -940 {lab=vdd}
C {devices/lab_pin.sym} -2860 -940 3 1 {name=l119 sig_type=std_logic lab=vdd}
N -2860 -840 -2860 -820 {lab=vss}
C {devices/lab_pin.sym} -2860 -820 1 1 {name=l120 sig_type=std_logic lab=vss}
N -2820 -880 -2660 -880 {lab=gsr_b}
C {devices/lab_pin.sym} -2740 -880 3 1 {name=l121 sig_type=std_logic lab=gsr_b}
C {intcap_inv.sym} -2620 -880 0 0 {name=xdsr}
N -2580 -880 -2560 -880 {lab=gsr}
C {devices/lab_pin.sym} -2560 -880 0 1 {name=l122 sig_type=std_logic lab=gsr}
N -2620 -920 -2620 -940 {lab=vdd}
C {devices/lab_pin.sym} -2620 -940 3 1 {name=l123 sig_type=std_logic lab=vdd}
N -2620 -840 -2620 -820 {lab=vss}
C {devices/lab_pin.sym} -2620 -820 1 1 {name=l124 sig_type=std_logic lab=vss}
T {C3 short in reset and inv1} -2920 -800 0 0 0.2 0.2 {}
T {switch driver} -2660 -770 0 0 0.2 0.2 {}
C {intcap_nand2.sym} -2140 -880 0 0 {name=xgsi}
N -2180 -890 -2200 -890 {lab=inv0_t}
C {devices/lab_pin.sym} -2200 -890 0 0 {name=l125 sig_type=std_logic lab=inv0_t}
N -2180 -870 -2200 -870 {lab=ph2d_t}
C {devices/lab_pin.sym} -2200 -870 0 0 {name=l126 sig_type=std_logic lab=ph2d_t}
N -2140 -920 -2140 -940 {lab=vdd}
C {devices/lab_pin.sym} -2140 -940 3 1 {name=l127 sig_type=std_logic lab=vdd}
N -2140 -840 -2140 -820 {lab=vss}
C {devices/lab_pin.sym} -2140 -820 1 1 {name=l128 sig_type=std_logic lab=vss}
N -2100 -880 -1940 -880 {lab=gsi_b}
C {devices/lab_pin.sym} -2020 -880 3 1 {name=l129 sig_type=std_logic lab=gsi_b}
C {intcap_inv.sym} -1900 -880 0 0 {name=xdsi}
N -1860 -880 -1840 -880 {lab=gsi}
C {devices/lab_pin.sym} -1840 -880 0 1 {name=l130 sig_type=std_logic lab=gsi}
N -1900 -920 -1900 -940 {lab=vdd}
C {devices/lab_pin.sym} -1900 -940 3 1 {name=l131 sig_type=std_logic lab=vdd}
N -1900 -840 -1900 -820 {lab=vss}
C {devices/lab_pin.sym} -1900 -820 1 1 {name=l132 sig_type=std_logic lab=vss}
T {C4 onto the output in inv0 ph2d} -2200 -800 0 0 0.2 0.2 {}
T {switch driver} -1940 -770 0 0 0.2 0.2 {}
C {intcap_nor2.sym} -1420 -880 0 0 {name=xgs9a}
N -1460 -890 -1480 -890 {lab=ph1_t}
C {devices/lab_pin.sym} -1480 -890 0 0 {name=l133 sig_type=std_logic lab=ph1_t}
N -1460 -870 -1480 -870 {lab=ph2_t}
C {devices/lab_pin.sym} -1480 -870 0 0 {name=l134 sig_type=std_logic lab=ph2_t}
N -1380 -880 -1360 -880 {lab=g9x}
C {devices/lab_pin.sym} -1360 -880 0 1 {name=l135 sig_type=std_logic lab=g9x}
N -1420 -920 -1420 -940 {lab=vdd}
C {devices/lab_pin.sym} -1420 -940 3 1 {name=l136 sig_type=std_logic lab=vdd}
N -1420 -840 -1420 -820 {lab=vss}
C {devices/lab_pin.sym} -1420 -820 1 1 {name=l137 sig_type=std_logic lab=vss}
T {between phases} -1480 -800 0 0 0.2 0.2 {}
C {intcap_nor2.sym} -700 -880 0 0 {name=xgs9}
N -740 -890 -760 -890 {lab=g9x}
C {devices/lab_pin.sym} -760 -890 0 0 {name=l138 sig_type=std_logic lab=g9x}
N -740 -870 -760 -870 {lab=inv0_b}
C {devices/lab_pin.sym} -760 -870 0 0 {name=l139 sig_type=std_logic lab=inv0_b}
N -700 -920 -700 -940 {lab=vdd}
C {devices/lab_pin.sym} -700 -940 3 1 {name=l140 sig_type=std_logic lab=vdd}
N -700 -840 -700 -820 {lab=vss}
C {devices/lab_pin.sym} -700 -820 1 1 {name=l141 sig_type=std_logic lab=vss}
N -660 -880 -500 -880 {lab=g9}
C {devices/lab_pin.sym} -580 -880 3 1 {name=l142 sig_type=std_logic lab=g9}
C {intcap_inv.sym} -460 -880 0 0 {name=xds9}
N -420 -880 -400 -880 {lab=g9_b}
C {devices/lab_pin.sym} -400 -880 0 1 {name=l143 sig_type=std_logic lab=g9_b}
N -460 -920 -460 -940 {lab=vdd}
C {devices/lab_pin.sym} -460 -940 3 1 {name=l144 sig_type=std_logic lab=vdd}
N -460 -840 -460 -820 {lab=vss}
C {devices/lab_pin.sym} -460 -820 1 1 {name=l145 sig_type=std_logic lab=vss}
T {C4 summing plate at VCM through inv0, opens before SI} -760 -800 0 0 0.2 0.2 {}
T {switch driver} -500 -770 0 0 0.2 0.2 {}
C {intcap_nand2.sym} 20 -880 0 0 {name=xgs10a}
N -20 -890 -40 -890 {lab=inv2_t}
C {devices/lab_pin.sym} -40 -890 0 0 {name=l146 sig_type=std_logic lab=inv2_t}
N -20 -870 -40 -870 {lab=ph2d_t}
C {devices/lab_pin.sym} -40 -870 0 0 {name=l147 sig_type=std_logic lab=ph2d_t}
N 60 -880 80 -880 {lab=g10x}
C {devices/lab_pin.sym} 80 -880 0 1 {name=l148 sig_type=std_logic lab=g10x}
N 20 -920 20 -940 {lab=vdd}
C {devices/lab_pin.sym} 20 -940 3 1 {name=l149 sig_type=std_logic lab=vdd}
N 20 -840 20 -820 {lab=vss}
C {devices/lab_pin.sym} 20 -820 1 1 {name=l150 sig_type=std_logic lab=vss}
T {C4 output plate to VCM in inv2 ph2d} -40 -800 0 0 0.2 0.2 {}
C {intcap_nand2.sym} 740 -880 0 0 {name=xgs10b}
N 700 -890 680 -890 {lab=inv0_t}
C {devices/lab_pin.sym} 680 -890 0 0 {name=l151 sig_type=std_logic lab=inv0_t}
N 700 -870 680 -870 {lab=ph1d_t}
C {devices/lab_pin.sym} 680 -870 0 0 {name=l152 sig_type=std_logic lab=ph1d_t}
N 780 -880 800 -880 {lab=g10y}
C {devices/lab_pin.sym} 800 -880 0 1 {name=l153 sig_type=std_logic lab=g10y}
N 740 -920 740 -940 {lab=vdd}
C {devices/lab_pin.sym} 740 -940 3 1 {name=l154 sig_type=std_logic lab=vdd}
N 740 -840 740 -820 {lab=vss}
C {devices/lab_pin.sym} 740 -820 1 1 {name=l155 sig_type=std_logic lab=vss}
T {and in inv0 ph1d, which clears C4} 680 -800 0 0 0.2 0.2 {}
C {intcap_nand2.sym} 1460 -880 0 0 {name=xgs10}
N 1420 -890 1400 -890 {lab=g10x}
C {devices/lab_pin.sym} 1400 -890 0 0 {name=l156 sig_type=std_logic lab=g10x}
N 1420 -870 1400 -870 {lab=g10y}
C {devices/lab_pin.sym} 1400 -870 0 0 {name=l157 sig_type=std_logic lab=g10y}
N 1460 -920 1460 -940 {lab=vdd}
C {devices/lab_pin.sym} 1460 -940 3 1 {name=l158 sig_type=std_logic lab=vdd}
N 1460 -840 1460 -820 {lab=vss}
C {devices/lab_pin.sym} 1460 -820 1 1 {name=l159 sig_type=std_logic lab=vss}
N 1500 -880 1660 -880 {lab=g10}
C {devices/lab_pin.sym} 1580 -880 3 1 {name=l160 sig_type=std_logic lab=g10}
C {intcap_inv.sym} 1700 -880 0 0 {name=xds10}
N 1740 -880 1760 -880 {lab=g10_b}
C {devices/lab_pin.sym} 1760 -880 0 1 {name=l161 sig_type=std_logic lab=g10_b}
N 1700 -920 1700 -940 {lab=vdd}
C {devices/lab_pin.sym} 1700 -940 3 1 {name=l162 sig_type=std_logic lab=vdd}
N 1700 -840 1700 -820 {lab=vss}
C {devices/lab_pin.sym} 1700 -820 1 1 {name=l163 sig_type=std_logic lab=vss}
T {either} 1400 -800 0 0 0.2 0.2 {}
T {switch driver} 1660 -770 0 0 0.2 0.2 {}
C {intcap_nand2.sym} 2180 -880 0 0 {name=xgs11}
N 2140 -890 2120 -890 {lab=inv2_t}
C {devices/lab_pin.sym} 2120 -890 0 0 {name=l164 sig_type=std_logic lab=inv2_t}
N 2140 -870 2120 -870 {lab=ph2_t}
C {devices/lab_pin.sym} 2120 -870 0 0 {name=l165 sig_type=std_logic lab=ph2_t}
N 2180 -920 2180 -940 {lab=vdd}
C {devices/lab_pin.sym} 2180 -940 3 1 {name=l166 sig_type=std_logic lab=vdd}
N 2180 -840 2180 -820 {lab=vss}
C {devices/lab_pin.sym} 2180 -820 1 1 {name=l167 sig_type=std_logic lab=vss}
N 2220 -880 2380 -880 {lab=g11_b}
C {devices/lab_pin.sym} 2300 -880 3 1 {name=l168 sig_type=std_logic lab=g11_b}
C {intcap_inv.sym} 2420 -880 0 0 {name=xds11}
N 2460 -880 2480 -880 {lab=g11}
C {devices/lab_pin.sym} 2480 -880 0 1 {name=l169 sig_type=std_logic lab=g11}
N 2420 -920 2420 -940 {lab=vdd}
C {devices/lab_pin.sym} 2420 -940 3 1 {name=l170 sig_type=std_logic lab=vdd}
N 2420 -840 2420 -820 {lab=vss}
C {devices/lab_pin.sym} 2420 -820 1 1 {name=l171 sig_type=std_logic lab=vss}
T {C4 summing plate onto the opposite summing node in inv2 ph2} 2120 -800 0 0 0.2 0.2 {}
T {switch driver} 2380 -770 0 0 0.2 0.2 {}
T {p half} -3200 -560 0 0 0.4 0.4 {}
T {n half} 3200 -560 0 1 0.4 0.4 {}
N -3200 -440 -3140 -440 {lab=vinp}
C {devices/lab_pin.sym} -3140 -440 0 1 {name=l172 sig_type=std_logic lab=vinp}
N -3200 -400 -3140 -400 {lab=vinn}
C {devices/lab_pin.sym} -3140 -400 0 1 {name=l173 sig_type=std_logic lab=vinn}
N -3200 -360 -3140 -360 {lab=vcm}
C {devices/lab_pin.sym} -3140 -360 0 1 {name=l174 sig_type=std_logic lab=vcm}
N -3200 -320 -3140 -320 {lab=vrp}
C {devices/lab_pin.sym} -3140 -320 0 1 {name=l175 sig_type=std_logic lab=vrp}
N -3200 -280 -3140 -280 {lab=vrn}
C {devices/lab_pin.sym} -3140 -280 0 1 {name=l176 sig_type=std_logic lab=vrn}
N -2300 -300 -2300 660 {lab=a5p}
C {devices/lab_pin.sym} -2300 -300 3 1 {name=l177 sig_type=std_logic lab=a5p}
C {intcap_tgate4.sym} -2700 -300 0 0 {name=xsinp}
N -2740 -300 -2760 -300 {lab=vinp}
C {devices/lab_pin.sym} -2760 -300 0 0 {name=l178 sig_type=std_logic lab=vinp}
N -2720 -340 -2720 -360 {lab=gin}
C {devices/lab_pin.sym} -2720 -360 3 1 {name=l179 sig_type=std_logic lab=gin}
N -2720 -260 -2720 -240 {lab=gin_b}
C {devices/lab_pin.sym} -2720 -240 1 1 {name=l180 sig_type=std_logic lab=gin_b}
N -2680 -340 -2680 -360 {lab=vdd}
C {devices/lab_pin.sym} -2680 -360 3 1 {name=l181 sig_type=std_logic lab=vdd}
N -2680 -260 -2680 -240 {lab=vss}
C {devices/lab_pin.sym} -2680 -240 1 1 {name=l182 sig_type=std_logic lab=vss}
N -2660 -300 -2300 -300 {lab=a5p}
T {13 ns with C5 at mid-rail, ss_cold} -2640 -326 0 0 0.25 0.25 {}
C {intcap_tgate4.sym} -2700 -60 0 0 {name=xsswp}
N -2740 -60 -2760 -60 {lab=vinn}
C {devices/lab_pin.sym} -2760 -60 0 0 {name=l183 sig_type=std_logic lab=vinn}
N -2720 -100 -2720 -120 {lab=gsw}
C {devices/lab_pin.sym} -2720 -120 3 1 {name=l184 sig_type=std_logic lab=gsw}
N -2720 -20 -2720 0 {lab=gsw_b}
C {devices/lab_pin.sym} -2720 0 1 1 {name=l185 sig_type=std_logic lab=gsw_b}
N -2680 -100 -2680 -120 {lab=vdd}
C {devices/lab_pin.sym} -2680 -120 3 1 {name=l186 sig_type=std_logic lab=vdd}
N -2680 -20 -2680 0 {lab=vss}
C {devices/lab_pin.sym} -2680 0 1 1 {name=l187 sig_type=std_logic lab=vss}
N -2660 -60 -2300 -60 {lab=a5p}
T {as the direct input switch} -2640 -86 0 0 0.25 0.25 {}
C {intcap_tgate4.sym} -2700 180 0 0 {name=xshfp}
N -2740 180 -2760 180 {lab=vcm}
C {devices/lab_pin.sym} -2760 180 0 0 {name=l188 sig_type=std_logic lab=vcm}
N -2720 140 -2720 120 {lab=ghf}
C {devices/lab_pin.sym} -2720 120 3 1 {name=l189 sig_type=std_logic lab=ghf}
N -2720 220 -2720 240 {lab=ghf_b}
C {devices/lab_pin.sym} -2720 240 1 1 {name=l190 sig_type=std_logic lab=ghf_b}
N -2680 140 -2680 120 {lab=vdd}
C {devices/lab_pin.sym} -2680 120 3 1 {name=l191 sig_type=std_logic lab=vdd}
N -2680 220 -2680 240 {lab=vss}
C {devices/lab_pin.sym} -2680 240 1 1 {name=l192 sig_type=std_logic lab=vss}
N -2660 180 -2300 180 {lab=a5p}
T {as the direct input switch} -2640 154 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -2620 400 0 0 {name=MRFPP L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -2640 400 -2660 400 {lab=ga_b}
C {devices/lab_pin.sym} -2660 400 0 0 {name=l193 sig_type=std_logic lab=ga_b}
C {devices/lab_pin.sym} -2600 400 0 1 {name=l194 sig_type=std_logic lab=vdd}
N -2600 370 -2600 350 {lab=vrp}
C {devices/lab_pin.sym} -2600 350 3 1 {name=l195 sig_type=std_logic lab=vrp}
N -2600 430 -2600 450 {lab=a5p}
N -2600 450 -2300 450 {lab=a5p}
T {VRP by PMOS alone, 6 um holds the plate as firmly as the 2 um VRN NMOS at ff_hot} -2900 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -2620 620 0 0 {name=MRFNP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -2640 620 -2660 620 {lab=gb}
C {devices/lab_pin.sym} -2660 620 0 0 {name=l196 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} -2600 620 0 1 {name=l197 sig_type=std_logic lab=vss}
N -2600 650 -2600 670 {lab=vrn}
C {devices/lab_pin.sym} -2600 670 1 1 {name=l198 sig_type=std_logic lab=vrn}
N -2600 590 -2600 570 {lab=a5p}
N -2600 570 -2300 570 {lab=a5p}
T {VRN by NMOS alone, 4 kOhm at ss_cold} -2900 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2190 -300 1 0 {name=C5P1 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -2300 -300 -2220 -300 {lab=a5p}
N -2160 -300 -2060 -300 {lab=t5p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2190 -200 1 0 {name=C5P2 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -2300 -200 -2220 -200 {lab=a5p}
N -2160 -200 -2060 -200 {lab=t5p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2190 -100 1 0 {name=C5P3 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -2300 -100 -2220 -100 {lab=a5p}
N -2160 -100 -2060 -100 {lab=t5p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2190 0 1 0 {name=C5P4 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -2300 0 -2220 0 {lab=a5p}
N -2160 0 -2060 0 {lab=t5p}
T {C5 200 fF as four 50 fF units, bottom plate on the input side} -2320 -390 0 0 0.18 0.18 {}
N -2060 -300 -2060 340 {lab=t5p}
C {devices/lab_pin.sym} -2060 -300 3 1 {name=l199 sig_type=std_logic lab=t5p}
C {intcap_tgate4.sym} -2020 340 0 0 {name=xs5cp}
N -1980 340 -1960 340 {lab=vcm}
C {devices/lab_pin.sym} -1960 340 0 1 {name=l200 sig_type=std_logic lab=vcm}
N -2040 300 -2040 280 {lab=gcm}
C {devices/lab_pin.sym} -2040 280 3 1 {name=l201 sig_type=std_logic lab=gcm}
N -2040 380 -2040 400 {lab=gcm_b}
C {devices/lab_pin.sym} -2040 400 1 1 {name=l202 sig_type=std_logic lab=gcm_b}
N -2000 300 -2000 280 {lab=vdd}
C {devices/lab_pin.sym} -2000 280 3 1 {name=l203 sig_type=std_logic lab=vdd}
N -2000 380 -2000 400 {lab=vss}
C {devices/lab_pin.sym} -2000 400 1 1 {name=l204 sig_type=std_logic lab=vss}
T {13 ns with C5 at VCM, ss_cold} -1960 440 0 0 0.25 0.25 {}
C {intcap_tgate8.sym} -2020 60 0 0 {name=xs5sp}
N -2040 20 -2040 0 {lab=gsum}
C {devices/lab_pin.sym} -2040 0 3 1 {name=l205 sig_type=std_logic lab=gsum}
N -2040 100 -2040 120 {lab=gsum_b}
C {devices/lab_pin.sym} -2040 120 1 1 {name=l206 sig_type=std_logic lab=gsum_b}
N -2000 20 -2000 0 {lab=vdd}
C {devices/lab_pin.sym} -2000 0 3 1 {name=l207 sig_type=std_logic lab=vdd}
N -2000 100 -2000 120 {lab=vss}
C {devices/lab_pin.sym} -2000 120 1 1 {name=l208 sig_type=std_logic lab=vss}
T {33 kOhm at ss_cold, pole above 20 MHz in the loop} -1960 90 0 0 0.25 0.25 {}
N -1980 60 -1740 60 {lab=sump}
N -1740 -300 -1740 300 {lab=sump}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1500 -300 3 0 {name=C3P1 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -1740 -300 -1530 -300 {lab=sump}
N -1470 -300 -1300 -300 {lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1500 -200 3 0 {name=C3P2 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -1740 -200 -1530 -200 {lab=sump}
N -1470 -200 -1300 -200 {lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1500 -100 3 0 {name=C3P3 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -1740 -100 -1530 -100 {lab=sump}
N -1470 -100 -1300 -100 {lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1500 0 3 0 {name=C3P4 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -1740 0 -1530 0 {lab=sump}
N -1470 0 -1300 0 {lab=outp}
T {C3 200 fF as four 50 fF units for g = 1, bottom plate on the output} -1740 -390 0 0 0.18 0.18 {}
C {intcap_tgate4.sym} -1500 300 0 0 {name=xsrp}
N -1520 260 -1520 240 {lab=gsr}
C {devices/lab_pin.sym} -1520 240 3 1 {name=l209 sig_type=std_logic lab=gsr}
N -1520 340 -1520 360 {lab=gsr_b}
C {devices/lab_pin.sym} -1520 360 1 1 {name=l210 sig_type=std_logic lab=gsr_b}
N -1480 260 -1480 240 {lab=vdd}
C {devices/lab_pin.sym} -1480 240 3 1 {name=l211 sig_type=std_logic lab=vdd}
N -1480 340 -1480 360 {lab=vss}
C {devices/lab_pin.sym} -1480 360 1 1 {name=l212 sig_type=std_logic lab=vss}
N -1740 300 -1540 300 {lab=sump}
N -1460 300 -1300 300 {lab=outp}
T {SR, C3 short, reset settles in one phase} -1700 410 0 0 0.25 0.25 {}
N -1300 -300 -1300 460 {lab=outp}
N -1740 680 -1740 1200 {lab=s4p}
N -1380 600 -1380 1200 {lab=o4p}
C {devices/lab_pin.sym} -1740 680 3 1 {name=l213 sig_type=std_logic lab=s4p}
C {devices/lab_pin.sym} -1380 1200 1 1 {name=l214 sig_type=std_logic lab=o4p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1560 720 3 0 {name=C4P1 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -1740 720 -1590 720 {lab=s4p}
N -1530 720 -1380 720 {lab=o4p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1560 820 3 0 {name=C4P2 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -1740 820 -1590 820 {lab=s4p}
N -1530 820 -1380 820 {lab=o4p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1560 920 3 0 {name=C4P3 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -1740 920 -1590 920 {lab=s4p}
N -1530 920 -1380 920 {lab=o4p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1560 1020 3 0 {name=C4P4 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -1740 1020 -1590 1020 {lab=s4p}
N -1530 1020 -1380 1020 {lab=o4p}
T {C4 200 fF as four 50 fF units, matched to C3, top plate on the summing side} -1740 650 0 0 0.18 0.18 {}
C {intcap_tgate4.sym} -1300 500 1 0 {name=xsip}
N -1260 480 -1240 480 {lab=gsi}
C {devices/lab_pin.sym} -1240 480 0 1 {name=l215 sig_type=std_logic lab=gsi}
N -1340 480 -1360 480 {lab=gsi_b}
C {devices/lab_pin.sym} -1360 480 0 0 {name=l216 sig_type=std_logic lab=gsi_b}
N -1260 520 -1240 520 {lab=vdd}
C {devices/lab_pin.sym} -1240 520 0 1 {name=l217 sig_type=std_logic lab=vdd}
N -1340 520 -1360 520 {lab=vss}
C {devices/lab_pin.sym} -1360 520 0 0 {name=l218 sig_type=std_logic lab=vss}
N -1300 540 -1300 600 {lab=o4p}
N -1300 600 -1380 600 {lab=o4p}
T {SI, 13 ns with C4 at mid-rail, ss_cold} -1270 640 0 0 0.25 0.25 {}
C {intcap_tgate4.sym} -1340 1200 0 0 {name=xs10p}
N -1300 1200 -1280 1200 {lab=vcm}
C {devices/lab_pin.sym} -1280 1200 0 1 {name=l219 sig_type=std_logic lab=vcm}
N -1360 1160 -1360 1140 {lab=g10}
C {devices/lab_pin.sym} -1360 1140 3 1 {name=l220 sig_type=std_logic lab=g10}
N -1360 1240 -1360 1260 {lab=g10_b}
C {devices/lab_pin.sym} -1360 1260 1 1 {name=l221 sig_type=std_logic lab=g10_b}
N -1320 1160 -1320 1140 {lab=vdd}
C {devices/lab_pin.sym} -1320 1140 3 1 {name=l222 sig_type=std_logic lab=vdd}
N -1320 1240 -1320 1260 {lab=vss}
C {devices/lab_pin.sym} -1320 1260 1 1 {name=l223 sig_type=std_logic lab=vss}
T {S10, C4 output plate at VCM} -1400 1310 0 0 0.25 0.25 {}
C {intcap_tgate4.sym} -1780 1200 0 0 {name=xs9p}
N -1820 1200 -1840 1200 {lab=vcm}
C {devices/lab_pin.sym} -1840 1200 0 0 {name=l224 sig_type=std_logic lab=vcm}
N -1800 1160 -1800 1140 {lab=g9}
C {devices/lab_pin.sym} -1800 1140 3 1 {name=l225 sig_type=std_logic lab=g9}
N -1800 1240 -1800 1260 {lab=g9_b}
C {devices/lab_pin.sym} -1800 1260 1 1 {name=l226 sig_type=std_logic lab=g9_b}
N -1760 1160 -1760 1140 {lab=vdd}
C {devices/lab_pin.sym} -1760 1140 3 1 {name=l227 sig_type=std_logic lab=vdd}
N -1760 1240 -1760 1260 {lab=vss}
C {devices/lab_pin.sym} -1760 1260 1 1 {name=l228 sig_type=std_logic lab=vss}
T {S9, C4 summing plate at VCM} -1900 1310 0 0 0.25 0.25 {}
C {intcap_tgate8.sym} -1780 880 0 0 {name=xs11p}
N -1820 880 -1840 880 {lab=sumn}
C {devices/lab_pin.sym} -1840 880 0 0 {name=l229 sig_type=std_logic lab=sumn}
N -1800 840 -1800 820 {lab=g11}
C {devices/lab_pin.sym} -1800 820 3 1 {name=l230 sig_type=std_logic lab=g11}
N -1800 920 -1800 940 {lab=g11_b}
C {devices/lab_pin.sym} -1800 940 1 1 {name=l231 sig_type=std_logic lab=g11_b}
N -1760 840 -1760 820 {lab=vdd}
C {devices/lab_pin.sym} -1760 820 3 1 {name=l232 sig_type=std_logic lab=vdd}
N -1760 920 -1760 940 {lab=vss}
C {devices/lab_pin.sym} -1760 940 1 1 {name=l233 sig_type=std_logic lab=vss}
T {S11, crossed for the sign, in the loop during inv2} -1900 990 0 0 0.25 0.25 {}
N 2300 -300 2300 660 {lab=a5n}
C {devices/lab_pin.sym} 2300 -300 3 1 {name=l234 sig_type=std_logic lab=a5n}
C {intcap_tgate4.sym} 2700 -300 0 1 {name=xsinn}
N 2740 -300 2760 -300 {lab=vinn}
C {devices/lab_pin.sym} 2760 -300 0 1 {name=l235 sig_type=std_logic lab=vinn}
N 2720 -340 2720 -360 {lab=gin}
C {devices/lab_pin.sym} 2720 -360 3 1 {name=l236 sig_type=std_logic lab=gin}
N 2720 -260 2720 -240 {lab=gin_b}
C {devices/lab_pin.sym} 2720 -240 1 1 {name=l237 sig_type=std_logic lab=gin_b}
N 2680 -340 2680 -360 {lab=vdd}
C {devices/lab_pin.sym} 2680 -360 3 1 {name=l238 sig_type=std_logic lab=vdd}
N 2680 -260 2680 -240 {lab=vss}
C {devices/lab_pin.sym} 2680 -240 1 1 {name=l239 sig_type=std_logic lab=vss}
N 2660 -300 2300 -300 {lab=a5n}
T {13 ns with C5 at mid-rail, ss_cold} 2640 -326 0 1 0.25 0.25 {}
C {intcap_tgate4.sym} 2700 -60 0 1 {name=xsswn}
N 2740 -60 2760 -60 {lab=vinp}
C {devices/lab_pin.sym} 2760 -60 0 1 {name=l240 sig_type=std_logic lab=vinp}
N 2720 -100 2720 -120 {lab=gsw}
C {devices/lab_pin.sym} 2720 -120 3 1 {name=l241 sig_type=std_logic lab=gsw}
N 2720 -20 2720 0 {lab=gsw_b}
C {devices/lab_pin.sym} 2720 0 1 1 {name=l242 sig_type=std_logic lab=gsw_b}
N 2680 -100 2680 -120 {lab=vdd}
C {devices/lab_pin.sym} 2680 -120 3 1 {name=l243 sig_type=std_logic lab=vdd}
N 2680 -20 2680 0 {lab=vss}
C {devices/lab_pin.sym} 2680 0 1 1 {name=l244 sig_type=std_logic lab=vss}
N 2660 -60 2300 -60 {lab=a5n}
T {as the direct input switch} 2640 -86 0 1 0.25 0.25 {}
C {intcap_tgate4.sym} 2700 180 0 1 {name=xshfn}
N 2740 180 2760 180 {lab=vcm}
C {devices/lab_pin.sym} 2760 180 0 1 {name=l245 sig_type=std_logic lab=vcm}
N 2720 140 2720 120 {lab=ghf}
C {devices/lab_pin.sym} 2720 120 3 1 {name=l246 sig_type=std_logic lab=ghf}
N 2720 220 2720 240 {lab=ghf_b}
C {devices/lab_pin.sym} 2720 240 1 1 {name=l247 sig_type=std_logic lab=ghf_b}
N 2680 140 2680 120 {lab=vdd}
C {devices/lab_pin.sym} 2680 120 3 1 {name=l248 sig_type=std_logic lab=vdd}
N 2680 220 2680 240 {lab=vss}
C {devices/lab_pin.sym} 2680 240 1 1 {name=l249 sig_type=std_logic lab=vss}
N 2660 180 2300 180 {lab=a5n}
T {as the direct input switch} 2640 154 0 1 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 400 0 1 {name=MRFPN L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2640 400 2660 400 {lab=gb_b}
C {devices/lab_pin.sym} 2660 400 0 1 {name=l250 sig_type=std_logic lab=gb_b}
C {devices/lab_pin.sym} 2600 400 0 0 {name=l251 sig_type=std_logic lab=vdd}
N 2600 370 2600 350 {lab=vrp}
C {devices/lab_pin.sym} 2600 350 3 1 {name=l252 sig_type=std_logic lab=vrp}
N 2600 430 2600 450 {lab=a5n}
N 2600 450 2300 450 {lab=a5n}
T {VRP by PMOS alone, 6 um holds the plate as firmly as the 2 um VRN NMOS at ff_hot} 2900 320 0 1 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 620 0 1 {name=MRFNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2640 620 2660 620 {lab=ga}
C {devices/lab_pin.sym} 2660 620 0 1 {name=l253 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 2600 620 0 0 {name=l254 sig_type=std_logic lab=vss}
N 2600 650 2600 670 {lab=vrn}
C {devices/lab_pin.sym} 2600 670 1 1 {name=l255 sig_type=std_logic lab=vrn}
N 2600 590 2600 570 {lab=a5n}
N 2600 570 2300 570 {lab=a5n}
T {VRN by NMOS alone, 4 kOhm at ss_cold} 2900 680 0 1 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2190 -300 3 0 {name=C5N1 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2300 -300 2220 -300 {lab=a5n}
N 2160 -300 2060 -300 {lab=t5n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2190 -200 3 0 {name=C5N2 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2300 -200 2220 -200 {lab=a5n}
N 2160 -200 2060 -200 {lab=t5n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2190 -100 3 0 {name=C5N3 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2300 -100 2220 -100 {lab=a5n}
N 2160 -100 2060 -100 {lab=t5n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2190 0 3 0 {name=C5N4 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2300 0 2220 0 {lab=a5n}
N 2160 0 2060 0 {lab=t5n}
T {C5 200 fF as four 50 fF units, bottom plate on the input side} 2320 -390 0 1 0.18 0.18 {}
N 2060 -300 2060 340 {lab=t5n}
C {devices/lab_pin.sym} 2060 -300 3 1 {name=l256 sig_type=std_logic lab=t5n}
C {intcap_tgate4.sym} 2020 340 0 1 {name=xs5cn}
N 1980 340 1960 340 {lab=vcm}
C {devices/lab_pin.sym} 1960 340 0 0 {name=l257 sig_type=std_logic lab=vcm}
N 2040 300 2040 280 {lab=gcm}
C {devices/lab_pin.sym} 2040 280 3 1 {name=l258 sig_type=std_logic lab=gcm}
N 2040 380 2040 400 {lab=gcm_b}
C {devices/lab_pin.sym} 2040 400 1 1 {name=l259 sig_type=std_logic lab=gcm_b}
N 2000 300 2000 280 {lab=vdd}
C {devices/lab_pin.sym} 2000 280 3 1 {name=l260 sig_type=std_logic lab=vdd}
N 2000 380 2000 400 {lab=vss}
C {devices/lab_pin.sym} 2000 400 1 1 {name=l261 sig_type=std_logic lab=vss}
T {13 ns with C5 at VCM, ss_cold} 1960 440 0 1 0.25 0.25 {}
C {intcap_tgate8.sym} 2020 60 0 1 {name=xs5sn}
N 2040 20 2040 0 {lab=gsum}
C {devices/lab_pin.sym} 2040 0 3 1 {name=l262 sig_type=std_logic lab=gsum}
N 2040 100 2040 120 {lab=gsum_b}
C {devices/lab_pin.sym} 2040 120 1 1 {name=l263 sig_type=std_logic lab=gsum_b}
N 2000 20 2000 0 {lab=vdd}
C {devices/lab_pin.sym} 2000 0 3 1 {name=l264 sig_type=std_logic lab=vdd}
N 2000 100 2000 120 {lab=vss}
C {devices/lab_pin.sym} 2000 120 1 1 {name=l265 sig_type=std_logic lab=vss}
T {33 kOhm at ss_cold, pole above 20 MHz in the loop} 1960 90 0 1 0.25 0.25 {}
N 1980 60 1740 60 {lab=sumn}
N 1740 -300 1740 300 {lab=sumn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 1 0 {name=C3N1 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1740 -300 1530 -300 {lab=sumn}
N 1470 -300 1300 -300 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -200 1 0 {name=C3N2 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1740 -200 1530 -200 {lab=sumn}
N 1470 -200 1300 -200 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -100 1 0 {name=C3N3 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1740 -100 1530 -100 {lab=sumn}
N 1470 -100 1300 -100 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 1 0 {name=C3N4 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1740 0 1530 0 {lab=sumn}
N 1470 0 1300 0 {lab=outn}
T {C3 200 fF as four 50 fF units for g = 1, bottom plate on the output} 1740 -390 0 1 0.18 0.18 {}
C {intcap_tgate4.sym} 1500 300 0 1 {name=xsrn}
N 1520 260 1520 240 {lab=gsr}
C {devices/lab_pin.sym} 1520 240 3 1 {name=l266 sig_type=std_logic lab=gsr}
N 1520 340 1520 360 {lab=gsr_b}
C {devices/lab_pin.sym} 1520 360 1 1 {name=l267 sig_type=std_logic lab=gsr_b}
N 1480 260 1480 240 {lab=vdd}
C {devices/lab_pin.sym} 1480 240 3 1 {name=l268 sig_type=std_logic lab=vdd}
N 1480 340 1480 360 {lab=vss}
C {devices/lab_pin.sym} 1480 360 1 1 {name=l269 sig_type=std_logic lab=vss}
N 1740 300 1540 300 {lab=sumn}
N 1460 300 1300 300 {lab=outn}
T {SR, C3 short, reset settles in one phase} 1700 410 0 1 0.25 0.25 {}
N 1300 -300 1300 460 {lab=outn}
N 1740 680 1740 1200 {lab=s4n}
N 1380 600 1380 1200 {lab=o4n}
C {devices/lab_pin.sym} 1740 680 3 1 {name=l270 sig_type=std_logic lab=s4n}
C {devices/lab_pin.sym} 1380 1200 1 1 {name=l271 sig_type=std_logic lab=o4n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 720 1 0 {name=C4N1 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1740 720 1590 720 {lab=s4n}
N 1530 720 1380 720 {lab=o4n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 820 1 0 {name=C4N2 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1740 820 1590 820 {lab=s4n}
N 1530 820 1380 820 {lab=o4n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 920 1 0 {name=C4N3 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1740 920 1590 920 {lab=s4n}
N 1530 920 1380 920 {lab=o4n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1020 1 0 {name=C4N4 W=4.925 L=4.925 mult=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1740 1020 1590 1020 {lab=s4n}
N 1530 1020 1380 1020 {lab=o4n}
T {C4 200 fF as four 50 fF units, matched to C3, top plate on the summing side} 1740 650 0 1 0.18 0.18 {}
C {intcap_tgate4.sym} 1300 500 3 1 {name=xsin}
N 1260 480 1240 480 {lab=gsi}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l272 sig_type=std_logic lab=gsi}
N 1340 480 1360 480 {lab=gsi_b}
C {devices/lab_pin.sym} 1360 480 0 1 {name=l273 sig_type=std_logic lab=gsi_b}
N 1260 520 1240 520 {lab=vdd}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l274 sig_type=std_logic lab=vdd}
N 1340 520 1360 520 {lab=vss}
C {devices/lab_pin.sym} 1360 520 0 1 {name=l275 sig_type=std_logic lab=vss}
N 1300 540 1300 600 {lab=o4n}
N 1300 600 1380 600 {lab=o4n}
T {SI, 13 ns with C4 at mid-rail, ss_cold} 1270 640 0 1 0.25 0.25 {}
C {intcap_tgate4.sym} 1340 1200 0 1 {name=xs10n}
N 1300 1200 1280 1200 {lab=vcm}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l276 sig_type=std_logic lab=vcm}
N 1360 1160 1360 1140 {lab=g10}
C {devices/lab_pin.sym} 1360 1140 3 1 {name=l277 sig_type=std_logic lab=g10}
N 1360 1240 1360 1260 {lab=g10_b}
C {devices/lab_pin.sym} 1360 1260 1 1 {name=l278 sig_type=std_logic lab=g10_b}
N 1320 1160 1320 1140 {lab=vdd}
C {devices/lab_pin.sym} 1320 1140 3 1 {name=l279 sig_type=std_logic lab=vdd}
N 1320 1240 1320 1260 {lab=vss}
C {devices/lab_pin.sym} 1320 1260 1 1 {name=l280 sig_type=std_logic lab=vss}
T {S10, C4 output plate at VCM} 1400 1310 0 1 0.25 0.25 {}
C {intcap_tgate4.sym} 1780 1200 0 1 {name=xs9n}
N 1820 1200 1840 1200 {lab=vcm}
C {devices/lab_pin.sym} 1840 1200 0 1 {name=l281 sig_type=std_logic lab=vcm}
N 1800 1160 1800 1140 {lab=g9}
C {devices/lab_pin.sym} 1800 1140 3 1 {name=l282 sig_type=std_logic lab=g9}
N 1800 1240 1800 1260 {lab=g9_b}
C {devices/lab_pin.sym} 1800 1260 1 1 {name=l283 sig_type=std_logic lab=g9_b}
N 1760 1160 1760 1140 {lab=vdd}
C {devices/lab_pin.sym} 1760 1140 3 1 {name=l284 sig_type=std_logic lab=vdd}
N 1760 1240 1760 1260 {lab=vss}
C {devices/lab_pin.sym} 1760 1260 1 1 {name=l285 sig_type=std_logic lab=vss}
T {S9, C4 summing plate at VCM} 1900 1310 0 1 0.25 0.25 {}
C {intcap_tgate8.sym} 1780 880 0 1 {name=xs11n}
N 1820 880 1840 880 {lab=sump}
C {devices/lab_pin.sym} 1840 880 0 1 {name=l286 sig_type=std_logic lab=sump}
N 1800 840 1800 820 {lab=g11}
C {devices/lab_pin.sym} 1800 820 3 1 {name=l287 sig_type=std_logic lab=g11}
N 1800 920 1800 940 {lab=g11_b}
C {devices/lab_pin.sym} 1800 940 1 1 {name=l288 sig_type=std_logic lab=g11_b}
N 1760 840 1760 820 {lab=vdd}
C {devices/lab_pin.sym} 1760 820 3 1 {name=l289 sig_type=std_logic lab=vdd}
N 1760 920 1760 940 {lab=vss}
C {devices/lab_pin.sym} 1760 940 1 1 {name=l290 sig_type=std_logic lab=vss}
T {S11, crossed for the sign, in the loop during inv2} 1900 990 0 1 0.25 0.25 {}
