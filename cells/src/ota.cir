* Two-stage Miller OTA
.subckt ota vdd vss inp inn outp outn cmc ib
XMB ib ib vss vss nfet_01v8 L=2 W=2 ; bias diode for 250 nA, IC near 0.5
XCB ib vss cap_mim_m3_1 W=10 L=10 ; holds the NMOS bias gates to vss
XMTAIL tail ib vss vss nfet_01v8 L=2 W=16 nf=8 ; 8x the diode for 2 uA, weak inversion for 0.2 V of headroom
XM1P xp inp tail tail nfet_01v8 L=3.75 W=10.8 nf=4 ; 40 um2 for offset, W/L near 3 for gm/ID near 20, gate capacitance sets the feedback factor
XM1N xn inn tail tail nfet_01v8 L=3.75 W=10.8 nf=4 ; matched to XM1P
XMPB pb ib vss vss nfet_01v8 L=2 W=2 ; 250 nA into the load bias diode
XMPD pb pb vdd vdd pfet_01v8 L=10 W=2 ; load bias diode, one third of a load
XCPB pb vdd cap_mim_m3_1 W=10 L=10 ; holds the load gates to vdd
XMLP xp pb vdd vdd pfet_01v8 L=10 W=8 ; 0.75 uA fixed load, 80 um2 for offset
XMLN xn pb vdd vdd pfet_01v8 L=10 W=8 ; matched to XMLP
XMC cd cmc vss vss nfet_01v8 L=2 W=2.5 ; CM control near 0.4 uA, 2.5x the CMFB reference diode
XMD cd cd vdd vdd pfet_01v8 L=4 W=1 ; mirror diode at 1:1, half the current of a 1:2 mirror for the same CM gain
XMEP xp cd vdd vdd pfet_01v8 L=4 W=1 ; CM share of the load, 1:1 with XMD
XMEN xn cd vdd vdd pfet_01v8 L=4 W=1 ; matched to XMEP
XM6P outp xp vdd vdd pfet_01v8 L=0.5 W=12 nf=4 ; 3 uA output driver, weak inversion for swing, short L keeps its gate load off the second pole
XM6N outn xn vdd vdd pfet_01v8 L=0.5 W=12 nf=4 ; matched to XM6P
XM7P outp ib vss vss nfet_01v8 L=2 W=20 nf=10 ; 10x the diode gives 3 uA, 0.1 V saturation
XM7N outn ib vss vss nfet_01v8 L=2 W=20 nf=10 ; matched to XM7P
XRZP xp zp vss res_high_po W=0.35 L=124 ; 115 kOhm, just above 1/gm of XM6P at 125 kHz, larger values leave a slow doublet at 1 MHz
XRZN xn zn vss res_high_po W=0.35 L=124 ; matched to XRZP
XCCP zp outp cap_mim_m3_1 W=12 L=12.5 ; 0.3 pF Miller cap, 6.7 V/us from the 2 uA tail
XCCN zn outn cap_mim_m3_1 W=12 L=12.5 ; matched to XCCP
XMKN kick cmc vss vss nfet_01v8 L=2 W=2.5 ; latch detector, matched to XMC, low whenever XMC carries its share
XMKP kick pb vdd vdd pfet_01v8 L=10 W=0.42 ; 50 nA pull-up, an eighth of the CM control current
XMKA xp kick vss vss nfet_01v8 L=1 W=1 ; pulls the first stage down when the outputs latch at vss
XMKB xn kick vss vss nfet_01v8 L=1 W=1 ; matched to XMKA
Cwirexp xp vss 2f
Cwirexn xn vss 2f
Cwireop outp vss 5f
Cwireon outn vss 5f
.ends
