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

* strobe select, ph1 when sel is low, ph2 when high
XMsa1p sa1 ph1n vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMsa2p ha selp sa1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMsa1n ha ph1n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMsa2n ha selp vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMsb1p sb1 ph2n vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMsb2p hb seln sb1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMsb1n hb ph2n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMsb2n hb seln vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMsc1p sc1 ha vdd vdd pfet_01v8 L=0.15 W=1.68 ; NOR pull-up, drives the latch tail and resets
XMsc2p strn hb sc1 vdd pfet_01v8 L=0.15 W=1.68 ; NOR pull-up, series pair
XMsc1n strn ha vss vss nfet_01v8 L=0.15 W=0.84 ; NOR pull-down, fast strobe edge
XMsc2n strn hb vss vss nfet_01v8 L=0.15 W=0.84 ; NOR pull-down, fast strobe edge

* bias, ib into the diode, half of it to the preamplifier tail
XMbias ib ib vss vss nfet_01v8 L=4 W=4 ; weak inversion at 12.5 to 100 nA, long for matching
XMtail tail ib vss vss nfet_01v8 L=4 W=2 ; half the diode, 50 nA at 1 MHz
XCbias ib vss cap_mim_m3_1 W=8 L=8 ; holds the NMOS bias gate to vss
XMswint srcint seln tail vss nfet_01v8 L=0.15 W=1 ; tail to the integrator pair while sel is low
XMswdac srcdac selp tail vss nfet_01v8 L=0.15 W=1 ; tail to the DAC pair while sel is high

* preamplifier, two input pairs sharing the diode loads
XMint1 dint1 inp srcint vss nfet_01v8 L=2 W=8 ; 16 um2 for sigma(Vos) near 1 mV, weak inversion
XMint2 dint2 inn srcint vss nfet_01v8 L=2 W=8 ; matched to XMint1
XMdac1 ddac1 dacp srcdac vss nfet_01v8 L=2 W=8 ; 16 um2 for sigma(Vos) near 1 mV, weak inversion
XMdac2 ddac2 dacn srcdac vss nfet_01v8 L=2 W=8 ; matched to XMdac1

* drain switches, so an idle pair with one gate at 1.4 V hangs no channel on the loads
XMcint1 pa1 seln dint1 vss nfet_01v8 L=0.15 W=1 ; on while sel is low
XMcint2 pa2 seln dint2 vss nfet_01v8 L=0.15 W=1 ; on while sel is low
XMcdac1 pa1 selp ddac1 vss nfet_01v8 L=0.15 W=1 ; on while sel is high
XMcdac2 pa2 selp ddac2 vss nfet_01v8 L=0.15 W=1 ; on while sel is high

* equalize the preamplifier from the decision until its input phase begins, so every input starts from balance
XMeqn pa1 eq pa2 vss nfet_01v8 L=0.15 W=1 ; pulls a saturated output back within the phase at ss_cold
XMeqp pa1 eqn pa2 vdd pfet_01v8 L=0.15 W=1 ; PMOS half for outputs near vdd
XMdone1p dns1 lo1 vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMdone2p done lo2 dns1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMdone1n done lo1 vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMdone2n done lo2 vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMdecn decided done vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMdecp decided done vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS

* input phase, ph2 when sel is low, ph1 when high
XMta1p ta1 ph1n vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMta2p ta seln ta1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMta1n ta ph1n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMta2n ta seln vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMtb1p tb1 ph2n vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMtb2p tb selp tb1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMtb1n tb ph2n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMtb2n tb selp vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMtc1p tc1 ta vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMtc2p trackn tb tc1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMtc1n trackn ta vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMtc2n trackn tb vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMtrn track trackn vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMtrp track trackn vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS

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

* SR latch, NOR pair, lo1 sets
XMq1p qs1 lo2 vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMq2p q qn qs1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMq1n q lo2 vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMq2n q qn vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMqn1p qns1 lo1 vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMqn2p qn q qns1 vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMqn1n qn lo1 vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMqn2n qn q vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down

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
.ends
