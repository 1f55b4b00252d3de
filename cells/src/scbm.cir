* Switched-capacitor beta multiplier
.subckt scbm vdd vss ph1 ph1b ph2 ph2b ib_ota ib_cmfb ib_cmp
XM1 vn vn vss vss nfet_01v8 L=1 W=8 nf=4 ; unit diode, 100 nA at IC near 0.1
XM2 vp vn vs vss nfet_01v8 L=1 W=128 nf=64 ; 16x the diode, so the resistor node sits near UT ln 16
XM3 vn vp vdd vdd pfet_01v8 L=4 W=8 nf=4 ; 100 nA into the diode, 25 nA a finger as every mirror here
XM4 vp vp vdd vdd pfet_01v8 L=4 W=8 nf=4 ; mirror diode on the M2 side, matched to XM3
XCVP vp vdd cap_mim_m3_1 W=30 L=30 ; holds the PMOS gates to vdd through supply edges
XCVN vn vss cap_mim_m3_1 W=14 L=14 ; holds the NMOS gates to vss
XCF vs vss cap_mim_m3_1 W=40 L=40 ; 3.2 pF resistor node filter, six switched caps, keeps the step per phase near 15%
XMSA1 vs ph1 sa vss nfet_01v8 L=0.15 W=0.84 ; SA onto the resistor node in ph1, 0.1 V source, full drive
XMSA2 sa ph2 vss vss nfet_01v8 L=0.15 W=0.84 ; SA emptied in ph2
XMSB1 vs ph2 sb vss nfet_01v8 L=0.15 W=0.84 ; SB onto the resistor node in ph2
XMSB2 sb ph1 vss vss nfet_01v8 L=0.15 W=0.84 ; SB emptied in ph1
XMDA vs ph1b vs vss nfet_01v8 L=0.15 W=0.42 ; half-size dummy takes back the charge of XMSA1
XMDB vs ph2b vs vss nfet_01v8 L=0.15 W=0.42 ; half-size dummy takes back the charge of XMSB1
XCSA sa vss cap_mim_m3_1 W=16.4 L=16.4 ; about 0.55 pF, one of two complementary switched caps, sets 250 nA at ib_ota
XCSB sb vss cap_mim_m3_1 W=16.4 L=16.4 ; matched to XCSA
XMSU1 sd vp vdd vdd pfet_01v8 L=4 W=2 ; one finger of the core current lifts sd once the core runs
XMSP1 sp ph1 vss vss nfet_01v8 L=0.15 W=0.42 ; empties the pump cap in ph1
XCSP sp vss cap_mim_m3_1 W=1 L=1 ; 2 fF pump, 3.6 nA out of sd at 1 MHz, scales with the clock as the core does
XMSP2 sd ph2 sp vss nfet_01v8 L=0.15 W=0.42 ; shares the pump cap with sd in ph2
XCSD sd vss cap_mim_m3_1 W=2 L=2 ; 8 fF keeps each pump step near 0.3 V, above the inverter threshold
XMSIN sx sd vss vss nfet_01v8 L=0.15 W=0.42 ; start detector inverter
XMSIP sx sd vdd vdd pfet_01v8 L=0.15 W=0.42 ; start detector inverter
XMSU3 vp sx vn vss nfet_01v8 L=1 W=0.42 ; start-up kick from the PMOS gate into the NMOS gate
XMOTA ib_ota vp vdd vdd pfet_01v8 L=4 W=20 nf=10 ; 250 nA to the OTA
XMCMFB ib_cmfb vp vdd vdd pfet_01v8 L=4 W=8 nf=4 ; 100 nA to the CMFB reference
XMCMP ib_cmp vp vdd vdd pfet_01v8 L=4 W=8 nf=4 ; 100 nA to the comparator
Cwirevs vs vss 5f
Cwirevp vp vss 5f
Cwireota ib_ota vss 10f
Cwirecmfb ib_cmfb vss 10f
Cwirecmp ib_cmp vss 10f
.ends
