* Latched comparator
.subckt comparator vdd vss inp inn dacp dacn sel ph1 ph2 ib d db

* select buffers
XMseln seln sel vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter, static within a cycle
XMselnp seln sel vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS for a centred threshold
XMselp selp seln vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMselpp selp seln vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS

* strobe, ph1 while sel is low or ph2 while sel is high
XMao1 ao1 ph1 vss vss nfet_01v8 L=0.15 W=0.84 ; AOI22 pull-down, series pair
XMao2 strn seln ao1 vss nfet_01v8 L=0.15 W=0.84 ; AOI22 pull-down, series pair
XMao3 ao3 ph2 vss vss nfet_01v8 L=0.15 W=0.84 ; AOI22 pull-down, series pair
XMao4 strn selp ao3 vss nfet_01v8 L=0.15 W=0.84 ; AOI22 pull-down, series pair
XMao5 ao5 ph1 vdd vdd pfet_01v8 L=0.15 W=1.68 ; AOI22 pull-up, parallel pair in series
XMao6 ao5 seln vdd vdd pfet_01v8 L=0.15 W=1.68 ; AOI22 pull-up, parallel pair in series
XMao7 strn ph2 ao5 vdd pfet_01v8 L=0.15 W=1.68 ; AOI22 pull-up, parallel pair in series
XMao8 strn selp ao5 vdd pfet_01v8 L=0.15 W=1.68 ; AOI22 pull-up, parallel pair in series
XMstrn str strn vss vss nfet_01v8 L=0.15 W=0.84 ; drives the tail switch and the resets
XMstrp str strn vdd vdd pfet_01v8 L=0.15 W=1.68 ; twice the NMOS

* input selection, switched only at STEP while the strobe is low
XMtin gp seln inp vss nfet_01v8 L=0.15 W=2 ; integrator side, on while sel is low
XMtip gp selp inp vdd pfet_01v8 L=0.15 W=2 ; PMOS half, conducts at the output swing ends
XMtjn gn seln inn vss nfet_01v8 L=0.15 W=2 ; matched to XMtin
XMtjp gn selp inn vdd pfet_01v8 L=0.15 W=2 ; matched to XMtip
XMtdn gp selp dacp vss nfet_01v8 L=0.15 W=2 ; top-plate side, on while sel is high
XMtdp gp seln dacp vdd pfet_01v8 L=0.15 W=2 ; PMOS half
XMten gn selp dacn vss nfet_01v8 L=0.15 W=2 ; matched to XMtdn
XMtep gn seln dacn vdd pfet_01v8 L=0.15 W=2 ; matched to XMtdp

* bias, ib into the diode
XMbias ib ib vss vss nfet_01v8 L=4 W=4 ; weak inversion at 12.5 to 100 nA, long for matching
XCbias ib vss cap_mim_m3_1 W=8 L=8 ; holds the NMOS bias gate to vss

* first stage, integrates the input on its drains while the strobe is high
XMin1 di1 gp cs vss nfet_01v8 L=2 W=20 nf=2 ; 40 um2 for 0.75 mV sigma, weak inversion
XMin2 di2 gn cs vss nfet_01v8 L=2 W=20 nf=2 ; matched to XMin1
XMtsw cs str tx vss nfet_01v8 L=0.15 W=1 ; strobe switch above the mirror, so the mirror source never moves
XMtail tx ib vss vss nfet_01v8 L=2 W=32 ; sixteen times ib, so the decision time follows the clock
XMrs1 di1 str vdd vdd pfet_01v8 L=0.5 W=0.42 ; resets the drain to vdd while the strobe is low, weak so the edge kicks di1 and the latch little
XMrs2 di2 str vdd vdd pfet_01v8 L=0.5 W=0.42 ; matched to XMrs1

* regenerative latch, one inverter a side from the first-stage drain, cross-coupled
XMlt lt vss vdd vdd pfet_01v8 L=12 W=1 ; limits the latch to about 1 uA
XMli1 lx1 di1 lt vdd pfet_01v8 L=1.5 W=3 ; off while di1 is at vdd, so the latch draws nothing before the decision
XMli2 lx2 di2 lt vdd pfet_01v8 L=1.5 W=3 ; matched to XMli1
XMlp1 o1 o2 lx1 vdd pfet_01v8 L=1 W=1 ; cross-coupled PMOS, cuts the losing side
XMlp2 o2 o1 lx2 vdd pfet_01v8 L=1 W=1 ; matched to XMlp1
XMlh1 o1 di1 vss vss nfet_01v8 L=8 W=0.42 ; holds o1 low until di1 falls, weak so the inverter switches near 1 V
XMlh2 o2 di2 vss vss nfet_01v8 L=8 W=0.42 ; matched to XMlh1
XMln1 o1 o2 vss vss nfet_01v8 L=1 W=1 ; cross-coupled NMOS, holds the losing side low
XMln2 o2 o1 vss vss nfet_01v8 L=1 W=1 ; matched to XMln1
XMlr1 o1 strn vss vss nfet_01v8 L=0.15 W=0.42 ; clears o1 as the strobe falls, before di1 rises and lifts it through the gates
XMlr2 o2 strn vss vss nfet_01v8 L=0.15 W=0.42 ; matched to XMlr1
XCo1 o1 vss cap_mim_m3_1 W=5 L=5 ; about 50 fF, so regeneration is slower than the 10 ns step of the conversion decks
XCo2 o2 vss cap_mim_m3_1 W=5 L=5 ; matched to XCo1

* set and reset, exclusive because the NOR threshold lies below the inverter threshold
XMo1n o1n o1 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMo1p o1n o1 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMo2n o2n o2 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMo2p o2n o2 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMs1p ss1 o2 vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMs2p set o1n ss1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMs1n set o2 vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMs2n set o1n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMr1p rs1 o1 vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMr2p rst o2n rs1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMr1n rst o1 vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMr2n rst o2n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down

* SR latch, long devices so that its nodes carry charge of their own
XMq1p qs1 rst vdd vdd pfet_01v8 L=1 W=0.84 ; NOR pull-up, series pair
XMq2p q qn qs1 vdd pfet_01v8 L=1 W=0.84 ; NOR pull-up, series pair
XMq1n q rst vss vss nfet_01v8 L=1 W=0.42 ; NOR pull-down
XMq2n q qn vss vss nfet_01v8 L=1 W=0.42 ; NOR pull-down
XMqn1p qns1 set vdd vdd pfet_01v8 L=1 W=0.84 ; NOR pull-up, series pair
XMqn2p qn q qns1 vdd pfet_01v8 L=1 W=0.84 ; NOR pull-up, series pair
XMqn1n qn set vss vss nfet_01v8 L=1 W=0.42 ; NOR pull-down
XMqn2n qn q vss vss nfet_01v8 L=1 W=0.42 ; NOR pull-down

* output drivers, 50 fF of switch drivers plus the bridge on each
XMqbn qb q vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMqbp qb q vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMqnbn qnb qn vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMqnbp qnb qn vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMd1p ds1 qn vdd vdd pfet_01v8 L=0.15 W=1.68 ; NOR pull-up, d rises only after q has risen
XMd2p d qb ds1 vdd pfet_01v8 L=0.15 W=1.68 ; NOR pull-up, series pair
XMd1n d qn vss vss nfet_01v8 L=0.15 W=0.84 ; NOR pull-down, d falls as soon as qn rises
XMd2n d qb vss vss nfet_01v8 L=0.15 W=0.84 ; NOR pull-down
XMdb1p dbs1 q vdd vdd pfet_01v8 L=0.15 W=1.68 ; NOR pull-up, db rises only after qn has risen
XMdb2p db qnb dbs1 vdd pfet_01v8 L=0.15 W=1.68 ; NOR pull-up, series pair
XMdb1n db q vss vss nfet_01v8 L=0.15 W=0.84 ; NOR pull-down, db falls as soon as q rises
XMdb2n db qnb vss vss nfet_01v8 L=0.15 W=0.84 ; NOR pull-down

* estimated wire loads
Cwiredi1 di1 vss 2f
Cwiredi2 di2 vss 2f
Cwiregp gp vss 2f
Cwiregn gn vss 2f
Cwireo1 o1 vss 1f
Cwireo2 o2 vss 1f
Cwirelx1 lx1 vss 1f
Cwirelx2 lx2 vss 1f
Cwirestr str vss 3f
Cwiredacp dacp vss 1f
Cwiredacn dacn vss 1f
Cwireinp inp vss 1f
Cwireinn inn vss 1f
.ends
