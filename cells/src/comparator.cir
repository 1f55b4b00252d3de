* Latched comparator
.subckt comparator vdd vss inp inn dacp dacn sel ph1 ph2 ib d db

* input buffers
XMselbn seln sel vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter, static within a conversion
XMselbp seln sel vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS for a centred threshold
XMselpn selp seln vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMselpp selp seln vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMph1n ph1n ph1 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter, one gate load on the clock line
XMph1p ph1n ph1 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMph2n ph2n ph2 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMph2p ph2n ph2 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS

* strobes, ph1 to the integrator latch while sel is low, ph2 to the DAC latch while sel is high
XMsa1p sa1 ph1n vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMsa2p ha selp sa1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMsa1n ha ph1n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMsa2n ha selp vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMsb1p sb1 ph2n vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMsb2p hb seln sb1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMsb1n hb ph2n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMsb2n hb seln vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMstrn strn hb vss vss nfet_01v8 L=0.15 W=0.84 ; inverter, drives the latch tail and resets
XMstrp strn hb vdd vdd pfet_01v8 L=0.15 W=1.68 ; twice the NMOS, fast strobe edge
XMckin ckn ha vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMckip ckn ha vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMckn ck ckn vss vss nfet_01v8 L=0.15 W=0.84 ; drives the integrator latch tail and precharge
XMckp ck ckn vdd vdd pfet_01v8 L=0.15 W=1.68 ; twice the NMOS

* bias, ib into the diode, half of it to the preamplifier tail
XMbias ib ib vss vss nfet_01v8 L=4 W=4 ; weak inversion at 12.5 to 100 nA, long for matching
XMtail srcdac ib vss vss nfet_01v8 L=4 W=2 ; half the diode, 50 nA at 1 MHz, on in every cycle so the loads stay biased
XCbias ib vss cap_mim_m3_1 W=8 L=8 ; holds the NMOS bias gate to vss

* preamplifier, DAC input pair
XMdac1 pa1 dacp srcdac vss nfet_01v8 L=2 W=8 ; 16 um2 for sigma(Vos) near 1 mV, weak inversion
XMdac2 pa2 dacn srcdac vss nfet_01v8 L=2 W=8 ; matched to XMdac1

* equalize the preamplifier from the decision until ph1 of the next SAR cycle, so every input starts from balance
XMeqn pa1 eq pa2 vss nfet_01v8 L=0.15 W=1 ; pulls a saturated output back within the phase at ss_cold
XMeqp pa1 eqn pa2 vdd pfet_01v8 L=0.15 W=1 ; PMOS half for outputs near vdd
XMdone1p dns1 lo1 vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMdone2p done lo2 dns1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMdone1n done lo1 vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMdone2n done lo2 vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMdecn decided done vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMdecp decided done vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS

* input phase, ph1 while sel is high
XMta1p ta1 ph1n vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMta2p track seln ta1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMta1n track ph1n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMta2n track seln vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down

* equalize latch, set by the decision, cleared by the input phase
XMe1p es1 track vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMe2p eq eqn es1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMe1n eq track vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMe2n eq eqn vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMen1p ens1 decided vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMen2p eqn eq ens1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMen1n eqn decided vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMen2n eqn eq vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down

* loads, diodes with partial positive feedback
XMload1 pa1 pa1 vdd vdd pfet_01v8 L=8 W=0.42 ; long narrow load, low gm/ID so its mismatch refers small
XMload2 pa2 pa2 vdd vdd pfet_01v8 L=8 W=0.42 ; matched to XMload1
XMcross1 pa1 pa2 vdd vdd pfet_01v8 L=16 W=0.42 ; half the diode, gain near 2 with no hysteresis at ss_cold
XMcross2 pa2 pa1 vdd vdd pfet_01v8 L=16 W=0.42 ; matched to XMcross1

* regenerative latch, PMOS inputs, outputs held low while the strobe is low
XMltail lt strn vdd vdd pfet_01v8 L=0.15 W=2 ; strobe-powered tail, fast regeneration at any bias
XMlin1 lx1 pa1 lt vdd pfet_01v8 L=0.3 W=8 ; W/L 500 times the load, so microamperes at the load's gate voltage
XMlin2 lx2 pa2 lt vdd pfet_01v8 L=0.3 W=8 ; matched to XMlin1
XMlcp1 lo1 lo2 lx1 vdd pfet_01v8 L=0.15 W=1 ; cross-coupled PMOS
XMlcp2 lo2 lo1 lx2 vdd pfet_01v8 L=0.15 W=1 ; cross-coupled PMOS
XMlcn1 lo1 lo2 vss vss nfet_01v8 L=0.15 W=0.5 ; cross-coupled NMOS
XMlcn2 lo2 lo1 vss vss nfet_01v8 L=0.15 W=0.5 ; cross-coupled NMOS
XMlrx1 lx1 strn vss vss nfet_01v8 L=0.15 W=0.42 ; reset while the strobe is low
XMlrx2 lx2 strn vss vss nfet_01v8 L=0.15 W=0.42 ; reset while the strobe is low
XMlro1 lo1 strn vss vss nfet_01v8 L=0.15 W=0.42 ; reset while the strobe is low
XMlro2 lo2 strn vss vss nfet_01v8 L=0.15 W=0.42 ; reset while the strobe is low

* integrator latch, dynamic with no static preamplifier, so it keeps no memory of earlier inputs or decisions
XMitail ti ck vss vss nfet_01v8 L=0.15 W=2 ; strobe-driven tail
XMi1 xi1 inp ti vss nfet_01v8 L=0.5 W=4 ; sigma(Vos) near 3 mV, harmless in the incremental loop
XMi2 xi2 inn ti vss nfet_01v8 L=0.5 W=4 ; matched to XMi1
XMin1 on1 on2 xi1 vss nfet_01v8 L=0.15 W=1 ; cross-coupled NMOS
XMin2 on2 on1 xi2 vss nfet_01v8 L=0.15 W=1 ; cross-coupled NMOS
XMip1 on1 on2 vdd vdd pfet_01v8 L=0.15 W=1 ; cross-coupled PMOS
XMip2 on2 on1 vdd vdd pfet_01v8 L=0.15 W=1 ; cross-coupled PMOS
XMro1 on1 ck vdd vdd pfet_01v8 L=0.15 W=0.84 ; precharge while the strobe is low
XMro2 on2 ck vdd vdd pfet_01v8 L=0.15 W=0.84 ; precharge while the strobe is low
XMrx1 xi1 ck vdd vdd pfet_01v8 L=0.15 W=0.84 ; precharge, so no charge is left from the last decision
XMrx2 xi2 ck vdd vdd pfet_01v8 L=0.15 W=0.84 ; precharge, so no charge is left from the last decision
XMsi1n si1 on1 vss vss nfet_01v8 L=0.15 W=0.42 ; inverter, equal load on both outputs
XMsi1p si1 on1 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMsi2n si2 on2 vss vss nfet_01v8 L=0.15 W=0.42 ; inverter, equal load on both outputs
XMsi2p si2 on2 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS

* SR latch, three-input NOR pair, lo1 and si1 set
XMq1p qs1 lo2 vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series stack
XMq2p qs2 si2 qs1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series stack
XMq3p q qn qs2 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series stack
XMq1n q lo2 vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMq2n q si2 vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMq3n q qn vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMqn1p qns1 lo1 vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series stack
XMqn2p qns2 si1 qns1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series stack
XMqn3p qn q qns2 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series stack
XMqn1n qn lo1 vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMqn2n qn si1 vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMqn3n qn q vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down

* output drivers, 50 fF of switch drivers plus the bridge on each
XMdn d qn vss vss nfet_01v8 L=0.15 W=0.84 ; 2 ns into 60 fF
XMdp d qn vdd vdd pfet_01v8 L=0.15 W=1.68 ; twice the NMOS
XMdbn db q vss vss nfet_01v8 L=0.15 W=0.84 ; 2 ns into 60 fF
XMdbp db q vdd vdd pfet_01v8 L=0.15 W=1.68 ; twice the NMOS

* estimated wire loads
Cwirepa1 pa1 vss 2f
Cwirepa2 pa2 vss 2f
Cwiredacp dacp vss 1f
Cwiredacn dacn vss 1f
Cwirestrn strn vss 3f
Cwireck ck vss 3f
Cwireinp inp vss 1f
Cwireinn inn vss 1f
.ends
