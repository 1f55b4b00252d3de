* Split-capacitor SAR DAC
.subckt sardac vdd vss vip vin vrp vrn vcm topp topn ph1 ph1d pre smp b7 b6 b5 b4 b3 b2 b1 b0

* buffer the inputs
XMph1in ph1n ph1 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter, one gate load on the clock line
XMph1ip ph1n ph1 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMph1din ph1dn ph1d vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter, one gate load on the clock line
XMph1dip ph1dn ph1d vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMprein pren pre vss vss nfet_01v8 L=0.15 W=1 ; drives the PMOS gates of 18 precharge gates
XMpreip pren pre vdd vdd pfet_01v8 L=0.15 W=2 ; twice the NMOS
XMsmpin smpn smp vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMsmpip smpn smp vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS

* restore the precharge polarity
XMprepn prep pren vss vss nfet_01v8 L=0.15 W=1 ; drives the NMOS gates of 18 precharge gates
XMprepp prep pren vdd vdd pfet_01v8 L=0.15 W=2 ; twice the NMOS

* select the input, smp and ph1d with pre held out
XMtin1p tins1 smpn vdd vdd pfet_01v8 L=0.15 W=1.26 ; NOR3 pull-up, series triple
XMtin2p tins2 ph1dn tins1 vdd pfet_01v8 L=0.15 W=1.26 ; NOR3 pull-up, series triple
XMtin3p tin prep tins2 vdd pfet_01v8 L=0.15 W=1.26 ; NOR3 pull-up, series triple
XMtin1n tin smpn vss vss nfet_01v8 L=0.15 W=0.42 ; NOR3 pull-down
XMtin2n tin ph1dn vss vss nfet_01v8 L=0.15 W=0.42 ; NOR3 pull-down, fast release at ph1d falling
XMtin3n tin prep vss vss nfet_01v8 L=0.15 W=0.42 ; NOR3 pull-down
XMtinnn tinn tin vss vss nfet_01v8 L=0.15 W=1 ; drives the PMOS gates of 18 input gates
XMtinnp tinn tin vdd vdd pfet_01v8 L=0.15 W=2 ; twice the NMOS
XMtinpn tinp tinn vss vss nfet_01v8 L=0.15 W=1 ; drives the NMOS gates of 18 input gates
XMtinpp tinp tinn vdd vdd pfet_01v8 L=0.15 W=2 ; twice the NMOS

* select the references when neither precharge nor input
XMref1p refs prep vdd vdd pfet_01v8 L=0.15 W=1.68 ; NOR pull-up, series pair
XMref2p refen tin refs vdd pfet_01v8 L=0.15 W=1.68 ; NOR pull-up, series pair
XMref1n refen prep vss vss nfet_01v8 L=0.15 W=0.84 ; NOR pull-down, eight gate loads
XMref2n refen tin vss vss nfet_01v8 L=0.15 W=0.84 ; NOR pull-down, eight gate loads
XMrefin refn refen vss vss nfet_01v8 L=0.15 W=1 ; eight gate loads and the dummy gate
XMrefip refn refen vdd vdd pfet_01v8 L=0.15 W=2 ; twice the NMOS

* reset the top plates, pre or smp during ph1
XMts1p tss smpn vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMts2p ts ph1n tss vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMts1n ts smpn vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMts2n ts ph1n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMtr1p trs prep vdd vdd pfet_01v8 L=0.15 W=1.68 ; NOR pull-up, series pair
XMtr2p toprn ts trs vdd pfet_01v8 L=0.15 W=1.68 ; NOR pull-up, series pair
XMtr1n toprn prep vss vss nfet_01v8 L=0.15 W=0.84 ; NOR pull-down, four 4 um PMOS gates
XMtr2n toprn ts vss vss nfet_01v8 L=0.15 W=0.84 ; NOR pull-down, four 4 um PMOS gates
XMtrin topr toprn vss vss nfet_01v8 L=0.15 W=1 ; four 4 um NMOS gates
XMtrip topr toprn vdd vdd pfet_01v8 L=0.15 W=2 ; twice the NMOS

* decode bit 7, x = refen and b, y = not (refen and not b)
XMb7in b7n b7 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMb7ip b7n b7 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMx71p x7s refn vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMx72p x7 b7n x7s vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMx71n x7 refn vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMx72n x7 b7n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMx7in x7n x7 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMx7ip x7n x7 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMy71n y7s refen vss vss nfet_01v8 L=0.15 W=0.84 ; NAND pull-down, series pair
XMy72n y7 b7n y7s vss nfet_01v8 L=0.15 W=0.84 ; NAND pull-down, series pair
XMy71p y7 refen vdd vdd pfet_01v8 L=0.15 W=0.84 ; NAND pull-up
XMy72p y7 b7n vdd vdd pfet_01v8 L=0.15 W=0.84 ; NAND pull-up
XMy7in y7n y7 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMy7ip y7n y7 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS

* decode bit 6, x = refen and b, y = not (refen and not b)
XMb6in b6n b6 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMb6ip b6n b6 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMx61p x6s refn vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMx62p x6 b6n x6s vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMx61n x6 refn vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMx62n x6 b6n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMx6in x6n x6 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMx6ip x6n x6 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMy61n y6s refen vss vss nfet_01v8 L=0.15 W=0.84 ; NAND pull-down, series pair
XMy62n y6 b6n y6s vss nfet_01v8 L=0.15 W=0.84 ; NAND pull-down, series pair
XMy61p y6 refen vdd vdd pfet_01v8 L=0.15 W=0.84 ; NAND pull-up
XMy62p y6 b6n vdd vdd pfet_01v8 L=0.15 W=0.84 ; NAND pull-up
XMy6in y6n y6 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMy6ip y6n y6 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS

* decode bit 5, x = refen and b, y = not (refen and not b)
XMb5in b5n b5 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMb5ip b5n b5 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMx51p x5s refn vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMx52p x5 b5n x5s vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMx51n x5 refn vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMx52n x5 b5n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMx5in x5n x5 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMx5ip x5n x5 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMy51n y5s refen vss vss nfet_01v8 L=0.15 W=0.84 ; NAND pull-down, series pair
XMy52n y5 b5n y5s vss nfet_01v8 L=0.15 W=0.84 ; NAND pull-down, series pair
XMy51p y5 refen vdd vdd pfet_01v8 L=0.15 W=0.84 ; NAND pull-up
XMy52p y5 b5n vdd vdd pfet_01v8 L=0.15 W=0.84 ; NAND pull-up
XMy5in y5n y5 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMy5ip y5n y5 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS

* decode bit 4, x = refen and b, y = not (refen and not b)
XMb4in b4n b4 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMb4ip b4n b4 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMx41p x4s refn vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMx42p x4 b4n x4s vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMx41n x4 refn vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMx42n x4 b4n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMx4in x4n x4 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMx4ip x4n x4 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMy41n y4s refen vss vss nfet_01v8 L=0.15 W=0.84 ; NAND pull-down, series pair
XMy42n y4 b4n y4s vss nfet_01v8 L=0.15 W=0.84 ; NAND pull-down, series pair
XMy41p y4 refen vdd vdd pfet_01v8 L=0.15 W=0.84 ; NAND pull-up
XMy42p y4 b4n vdd vdd pfet_01v8 L=0.15 W=0.84 ; NAND pull-up
XMy4in y4n y4 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMy4ip y4n y4 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS

* decode bit 3, x = refen and b, y = not (refen and not b)
XMb3in b3n b3 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMb3ip b3n b3 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMx31p x3s refn vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMx32p x3 b3n x3s vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMx31n x3 refn vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMx32n x3 b3n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMx3in x3n x3 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMx3ip x3n x3 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMy31n y3s refen vss vss nfet_01v8 L=0.15 W=0.84 ; NAND pull-down, series pair
XMy32n y3 b3n y3s vss nfet_01v8 L=0.15 W=0.84 ; NAND pull-down, series pair
XMy31p y3 refen vdd vdd pfet_01v8 L=0.15 W=0.84 ; NAND pull-up
XMy32p y3 b3n vdd vdd pfet_01v8 L=0.15 W=0.84 ; NAND pull-up
XMy3in y3n y3 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMy3ip y3n y3 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS

* decode bit 2, x = refen and b, y = not (refen and not b)
XMb2in b2n b2 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMb2ip b2n b2 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMx21p x2s refn vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMx22p x2 b2n x2s vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMx21n x2 refn vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMx22n x2 b2n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMx2in x2n x2 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMx2ip x2n x2 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMy21n y2s refen vss vss nfet_01v8 L=0.15 W=0.84 ; NAND pull-down, series pair
XMy22n y2 b2n y2s vss nfet_01v8 L=0.15 W=0.84 ; NAND pull-down, series pair
XMy21p y2 refen vdd vdd pfet_01v8 L=0.15 W=0.84 ; NAND pull-up
XMy22p y2 b2n vdd vdd pfet_01v8 L=0.15 W=0.84 ; NAND pull-up
XMy2in y2n y2 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMy2ip y2n y2 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS

* decode bit 1, x = refen and b, y = not (refen and not b)
XMb1in b1n b1 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMb1ip b1n b1 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMx11p x1s refn vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMx12p x1 b1n x1s vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMx11n x1 refn vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMx12n x1 b1n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMx1in x1n x1 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMx1ip x1n x1 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMy11n y1s refen vss vss nfet_01v8 L=0.15 W=0.84 ; NAND pull-down, series pair
XMy12n y1 b1n y1s vss nfet_01v8 L=0.15 W=0.84 ; NAND pull-down, series pair
XMy11p y1 refen vdd vdd pfet_01v8 L=0.15 W=0.84 ; NAND pull-up
XMy12p y1 b1n vdd vdd pfet_01v8 L=0.15 W=0.84 ; NAND pull-up
XMy1in y1n y1 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMy1ip y1n y1 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS

* decode bit 0, x = refen and b, y = not (refen and not b)
XMb0in b0n b0 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMb0ip b0n b0 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMx01p x0s refn vdd vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMx02p x0 b0n x0s vdd pfet_01v8 L=0.15 W=0.84 ; NOR pull-up, series pair
XMx01n x0 refn vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMx02n x0 b0n vss vss nfet_01v8 L=0.15 W=0.42 ; NOR pull-down
XMx0in x0n x0 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMx0ip x0n x0 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS
XMy01n y0s refen vss vss nfet_01v8 L=0.15 W=0.84 ; NAND pull-down, series pair
XMy02n y0 b0n y0s vss nfet_01v8 L=0.15 W=0.84 ; NAND pull-down, series pair
XMy01p y0 refen vdd vdd pfet_01v8 L=0.15 W=0.84 ; NAND pull-up
XMy02p y0 b0n vdd vdd pfet_01v8 L=0.15 W=0.84 ; NAND pull-up
XMy0in y0n y0 vss vss nfet_01v8 L=0.15 W=0.42 ; minimum inverter
XMy0ip y0n y0 vdd vdd pfet_01v8 L=0.15 W=0.84 ; twice the NMOS

* switch p side bit 7, 8C on the MSB array
XMcp7n bp7 prep vcm vss nfet_01v8 L=0.15 W=1.0 ; precharge, a whole cycle to settle
XMcp7p bp7 pren vcm vdd pfet_01v8 L=0.15 W=1.0 ; precharge, PMOS half
XMip7n bp7 tinp vip vss nfet_01v8 L=0.15 W=1.5 ; sampling gate, 182 kOhm um at ss_cold, R C under 25 ns
XMip7p bp7 tinn vip vdd pfet_01v8 L=0.15 W=1.5 ; sampling gate, PMOS half
XMrp7p bp7 x7n vrp vdd pfet_01v8 L=0.15 W=0.84 ; vrp by PMOS, 18 kOhm into 150 fF
XMrp7n bp7 y7n vrn vss nfet_01v8 L=0.15 W=0.42 ; vrn by NMOS, 20 kOhm or less
XCp7u0 topp bp7 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp7u1 topp bp7 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp7u2 topp bp7 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp7u3 topp bp7 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp7u4 topp bp7 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp7u5 topp bp7 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp7u6 topp bp7 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp7u7 topp bp7 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt

* switch p side bit 6, 4C on the MSB array
XMcp6n bp6 prep vcm vss nfet_01v8 L=0.15 W=0.5 ; precharge, a whole cycle to settle
XMcp6p bp6 pren vcm vdd pfet_01v8 L=0.15 W=0.5 ; precharge, PMOS half
XMip6n bp6 tinp vip vss nfet_01v8 L=0.15 W=0.75 ; sampling gate, 182 kOhm um at ss_cold, R C under 25 ns
XMip6p bp6 tinn vip vdd pfet_01v8 L=0.15 W=0.75 ; sampling gate, PMOS half
XMrp6p bp6 x6n vrp vdd pfet_01v8 L=0.15 W=0.42 ; vrp by PMOS, minimum
XMrp6n bp6 y6n vrn vss nfet_01v8 L=0.15 W=0.42 ; vrn by NMOS, 20 kOhm or less
XCp6u0 topp bp6 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp6u1 topp bp6 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp6u2 topp bp6 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp6u3 topp bp6 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt

* switch p side bit 5, 2C on the MSB array
XMcp5n bp5 prep vcm vss nfet_01v8 L=0.15 W=0.42 ; precharge, a whole cycle to settle
XMcp5p bp5 pren vcm vdd pfet_01v8 L=0.15 W=0.42 ; precharge, PMOS half
XMip5n bp5 tinp vip vss nfet_01v8 L=0.15 W=0.42 ; sampling gate, minimum, R C under 10 ns
XMip5p bp5 tinn vip vdd pfet_01v8 L=0.15 W=0.42 ; sampling gate, PMOS half
XMrp5p bp5 x5n vrp vdd pfet_01v8 L=0.15 W=0.42 ; vrp by PMOS, minimum
XMrp5n bp5 y5n vrn vss nfet_01v8 L=0.15 W=0.42 ; vrn by NMOS, 20 kOhm or less
XCp5u0 topp bp5 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp5u1 topp bp5 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt

* switch p side bit 4, 1C on the MSB array
XMcp4n bp4 prep vcm vss nfet_01v8 L=0.15 W=0.42 ; precharge, a whole cycle to settle
XMcp4p bp4 pren vcm vdd pfet_01v8 L=0.15 W=0.42 ; precharge, PMOS half
XMip4n bp4 tinp vip vss nfet_01v8 L=0.15 W=0.42 ; sampling gate, minimum, R C under 10 ns
XMip4p bp4 tinn vip vdd pfet_01v8 L=0.15 W=0.42 ; sampling gate, PMOS half
XMrp4p bp4 x4n vrp vdd pfet_01v8 L=0.15 W=0.42 ; vrp by PMOS, minimum
XMrp4n bp4 y4n vrn vss nfet_01v8 L=0.15 W=0.42 ; vrn by NMOS, 20 kOhm or less
XCp4u0 topp bp4 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt

* switch p side bit 3, 8C on the LSB array
XMcp3n bp3 prep vcm vss nfet_01v8 L=0.15 W=1.0 ; precharge, a whole cycle to settle
XMcp3p bp3 pren vcm vdd pfet_01v8 L=0.15 W=1.0 ; precharge, PMOS half
XMip3n bp3 tinp vip vss nfet_01v8 L=0.15 W=1.5 ; sampling gate, 182 kOhm um at ss_cold, R C under 25 ns
XMip3p bp3 tinn vip vdd pfet_01v8 L=0.15 W=1.5 ; sampling gate, PMOS half
XMrp3p bp3 x3n vrp vdd pfet_01v8 L=0.15 W=0.84 ; vrp by PMOS, 18 kOhm into 150 fF
XMrp3n bp3 y3n vrn vss nfet_01v8 L=0.15 W=0.42 ; vrn by NMOS, 20 kOhm or less
XCp3u0 lsbp bp3 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp3u1 lsbp bp3 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp3u2 lsbp bp3 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp3u3 lsbp bp3 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp3u4 lsbp bp3 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp3u5 lsbp bp3 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp3u6 lsbp bp3 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp3u7 lsbp bp3 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt

* switch p side bit 2, 4C on the LSB array
XMcp2n bp2 prep vcm vss nfet_01v8 L=0.15 W=0.5 ; precharge, a whole cycle to settle
XMcp2p bp2 pren vcm vdd pfet_01v8 L=0.15 W=0.5 ; precharge, PMOS half
XMip2n bp2 tinp vip vss nfet_01v8 L=0.15 W=0.75 ; sampling gate, 182 kOhm um at ss_cold, R C under 25 ns
XMip2p bp2 tinn vip vdd pfet_01v8 L=0.15 W=0.75 ; sampling gate, PMOS half
XMrp2p bp2 x2n vrp vdd pfet_01v8 L=0.15 W=0.42 ; vrp by PMOS, minimum
XMrp2n bp2 y2n vrn vss nfet_01v8 L=0.15 W=0.42 ; vrn by NMOS, 20 kOhm or less
XCp2u0 lsbp bp2 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp2u1 lsbp bp2 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp2u2 lsbp bp2 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp2u3 lsbp bp2 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt

* switch p side bit 1, 2C on the LSB array
XMcp1n bp1 prep vcm vss nfet_01v8 L=0.15 W=0.42 ; precharge, a whole cycle to settle
XMcp1p bp1 pren vcm vdd pfet_01v8 L=0.15 W=0.42 ; precharge, PMOS half
XMip1n bp1 tinp vip vss nfet_01v8 L=0.15 W=0.42 ; sampling gate, minimum, R C under 10 ns
XMip1p bp1 tinn vip vdd pfet_01v8 L=0.15 W=0.42 ; sampling gate, PMOS half
XMrp1p bp1 x1n vrp vdd pfet_01v8 L=0.15 W=0.42 ; vrp by PMOS, minimum
XMrp1n bp1 y1n vrn vss nfet_01v8 L=0.15 W=0.42 ; vrn by NMOS, 20 kOhm or less
XCp1u0 lsbp bp1 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCp1u1 lsbp bp1 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt

* switch p side bit 0, 1C on the LSB array
XMcp0n bp0 prep vcm vss nfet_01v8 L=0.15 W=0.42 ; precharge, a whole cycle to settle
XMcp0p bp0 pren vcm vdd pfet_01v8 L=0.15 W=0.42 ; precharge, PMOS half
XMip0n bp0 tinp vip vss nfet_01v8 L=0.15 W=0.42 ; sampling gate, minimum, R C under 10 ns
XMip0p bp0 tinn vip vdd pfet_01v8 L=0.15 W=0.42 ; sampling gate, PMOS half
XMrp0p bp0 x0n vrp vdd pfet_01v8 L=0.15 W=0.42 ; vrp by PMOS, minimum
XMrp0n bp0 y0n vrn vss nfet_01v8 L=0.15 W=0.42 ; vrn by NMOS, 20 kOhm or less
XCp0u0 lsbp bp0 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt

* switch the p side dummy, 1C on the LSB array
XMcpdn bpd prep vcm vss nfet_01v8 L=0.15 W=0.42 ; precharge
XMcpdp bpd pren vcm vdd pfet_01v8 L=0.15 W=0.42 ; precharge, PMOS half
XMipdn bpd tinp vip vss nfet_01v8 L=0.15 W=0.42 ; sampling gate, as bit 0
XMipdp bpd tinn vip vdd pfet_01v8 L=0.15 W=0.42 ; sampling gate, PMOS half
XMrpdn bpd refen vrn vss nfet_01v8 L=0.15 W=0.42 ; dummy on vrn
XCpdu0 lsbp bpd cap_mim_m3_1 W=2.9 L=2.9 ; dummy unit, makes the LSB array 16C

* bridge and reset the p side top plates
XCpbr topp lsbp cap_mim_m3_1 W=2.9 L=3.19 ; (16C + 7.7 fF)/15, so the LSB array weighs exactly 1C
XMtpn topp topr vcm vss nfet_01v8 L=0.15 W=4 ; top reset, 45 kOhm into 310 fF at ss_cold
XMtpp topp toprn vcm vdd pfet_01v8 L=0.15 W=4 ; top reset, PMOS half
XMlpn lsbp topr vcm vss nfet_01v8 L=0.15 W=4 ; LSB top reset, 4.7 fF of junction counted in the bridge
XMlpp lsbp toprn vcm vdd pfet_01v8 L=0.15 W=4 ; LSB top reset, PMOS half

* switch n side bit 7, 8C on the MSB array
XMcn7n bn7 prep vcm vss nfet_01v8 L=0.15 W=1.0 ; precharge, a whole cycle to settle
XMcn7p bn7 pren vcm vdd pfet_01v8 L=0.15 W=1.0 ; precharge, PMOS half
XMin7n bn7 tinp vin vss nfet_01v8 L=0.15 W=1.5 ; sampling gate, 182 kOhm um at ss_cold, R C under 25 ns
XMin7p bn7 tinn vin vdd pfet_01v8 L=0.15 W=1.5 ; sampling gate, PMOS half
XMrn7p bn7 y7 vrp vdd pfet_01v8 L=0.15 W=0.84 ; vrp by PMOS, 18 kOhm into 150 fF
XMrn7n bn7 x7 vrn vss nfet_01v8 L=0.15 W=0.42 ; vrn by NMOS, 20 kOhm or less
XCn7u0 topn bn7 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn7u1 topn bn7 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn7u2 topn bn7 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn7u3 topn bn7 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn7u4 topn bn7 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn7u5 topn bn7 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn7u6 topn bn7 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn7u7 topn bn7 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt

* switch n side bit 6, 4C on the MSB array
XMcn6n bn6 prep vcm vss nfet_01v8 L=0.15 W=0.5 ; precharge, a whole cycle to settle
XMcn6p bn6 pren vcm vdd pfet_01v8 L=0.15 W=0.5 ; precharge, PMOS half
XMin6n bn6 tinp vin vss nfet_01v8 L=0.15 W=0.75 ; sampling gate, 182 kOhm um at ss_cold, R C under 25 ns
XMin6p bn6 tinn vin vdd pfet_01v8 L=0.15 W=0.75 ; sampling gate, PMOS half
XMrn6p bn6 y6 vrp vdd pfet_01v8 L=0.15 W=0.42 ; vrp by PMOS, minimum
XMrn6n bn6 x6 vrn vss nfet_01v8 L=0.15 W=0.42 ; vrn by NMOS, 20 kOhm or less
XCn6u0 topn bn6 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn6u1 topn bn6 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn6u2 topn bn6 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn6u3 topn bn6 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt

* switch n side bit 5, 2C on the MSB array
XMcn5n bn5 prep vcm vss nfet_01v8 L=0.15 W=0.42 ; precharge, a whole cycle to settle
XMcn5p bn5 pren vcm vdd pfet_01v8 L=0.15 W=0.42 ; precharge, PMOS half
XMin5n bn5 tinp vin vss nfet_01v8 L=0.15 W=0.42 ; sampling gate, minimum, R C under 10 ns
XMin5p bn5 tinn vin vdd pfet_01v8 L=0.15 W=0.42 ; sampling gate, PMOS half
XMrn5p bn5 y5 vrp vdd pfet_01v8 L=0.15 W=0.42 ; vrp by PMOS, minimum
XMrn5n bn5 x5 vrn vss nfet_01v8 L=0.15 W=0.42 ; vrn by NMOS, 20 kOhm or less
XCn5u0 topn bn5 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn5u1 topn bn5 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt

* switch n side bit 4, 1C on the MSB array
XMcn4n bn4 prep vcm vss nfet_01v8 L=0.15 W=0.42 ; precharge, a whole cycle to settle
XMcn4p bn4 pren vcm vdd pfet_01v8 L=0.15 W=0.42 ; precharge, PMOS half
XMin4n bn4 tinp vin vss nfet_01v8 L=0.15 W=0.42 ; sampling gate, minimum, R C under 10 ns
XMin4p bn4 tinn vin vdd pfet_01v8 L=0.15 W=0.42 ; sampling gate, PMOS half
XMrn4p bn4 y4 vrp vdd pfet_01v8 L=0.15 W=0.42 ; vrp by PMOS, minimum
XMrn4n bn4 x4 vrn vss nfet_01v8 L=0.15 W=0.42 ; vrn by NMOS, 20 kOhm or less
XCn4u0 topn bn4 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt

* switch n side bit 3, 8C on the LSB array
XMcn3n bn3 prep vcm vss nfet_01v8 L=0.15 W=1.0 ; precharge, a whole cycle to settle
XMcn3p bn3 pren vcm vdd pfet_01v8 L=0.15 W=1.0 ; precharge, PMOS half
XMin3n bn3 tinp vin vss nfet_01v8 L=0.15 W=1.5 ; sampling gate, 182 kOhm um at ss_cold, R C under 25 ns
XMin3p bn3 tinn vin vdd pfet_01v8 L=0.15 W=1.5 ; sampling gate, PMOS half
XMrn3p bn3 y3 vrp vdd pfet_01v8 L=0.15 W=0.84 ; vrp by PMOS, 18 kOhm into 150 fF
XMrn3n bn3 x3 vrn vss nfet_01v8 L=0.15 W=0.42 ; vrn by NMOS, 20 kOhm or less
XCn3u0 lsbn bn3 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn3u1 lsbn bn3 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn3u2 lsbn bn3 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn3u3 lsbn bn3 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn3u4 lsbn bn3 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn3u5 lsbn bn3 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn3u6 lsbn bn3 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn3u7 lsbn bn3 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt

* switch n side bit 2, 4C on the LSB array
XMcn2n bn2 prep vcm vss nfet_01v8 L=0.15 W=0.5 ; precharge, a whole cycle to settle
XMcn2p bn2 pren vcm vdd pfet_01v8 L=0.15 W=0.5 ; precharge, PMOS half
XMin2n bn2 tinp vin vss nfet_01v8 L=0.15 W=0.75 ; sampling gate, 182 kOhm um at ss_cold, R C under 25 ns
XMin2p bn2 tinn vin vdd pfet_01v8 L=0.15 W=0.75 ; sampling gate, PMOS half
XMrn2p bn2 y2 vrp vdd pfet_01v8 L=0.15 W=0.42 ; vrp by PMOS, minimum
XMrn2n bn2 x2 vrn vss nfet_01v8 L=0.15 W=0.42 ; vrn by NMOS, 20 kOhm or less
XCn2u0 lsbn bn2 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn2u1 lsbn bn2 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn2u2 lsbn bn2 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn2u3 lsbn bn2 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt

* switch n side bit 1, 2C on the LSB array
XMcn1n bn1 prep vcm vss nfet_01v8 L=0.15 W=0.42 ; precharge, a whole cycle to settle
XMcn1p bn1 pren vcm vdd pfet_01v8 L=0.15 W=0.42 ; precharge, PMOS half
XMin1n bn1 tinp vin vss nfet_01v8 L=0.15 W=0.42 ; sampling gate, minimum, R C under 10 ns
XMin1p bn1 tinn vin vdd pfet_01v8 L=0.15 W=0.42 ; sampling gate, PMOS half
XMrn1p bn1 y1 vrp vdd pfet_01v8 L=0.15 W=0.42 ; vrp by PMOS, minimum
XMrn1n bn1 x1 vrn vss nfet_01v8 L=0.15 W=0.42 ; vrn by NMOS, 20 kOhm or less
XCn1u0 lsbn bn1 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt
XCn1u1 lsbn bn1 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt

* switch n side bit 0, 1C on the LSB array
XMcn0n bn0 prep vcm vss nfet_01v8 L=0.15 W=0.42 ; precharge, a whole cycle to settle
XMcn0p bn0 pren vcm vdd pfet_01v8 L=0.15 W=0.42 ; precharge, PMOS half
XMin0n bn0 tinp vin vss nfet_01v8 L=0.15 W=0.42 ; sampling gate, minimum, R C under 10 ns
XMin0p bn0 tinn vin vdd pfet_01v8 L=0.15 W=0.42 ; sampling gate, PMOS half
XMrn0p bn0 y0 vrp vdd pfet_01v8 L=0.15 W=0.42 ; vrp by PMOS, minimum
XMrn0n bn0 x0 vrn vss nfet_01v8 L=0.15 W=0.42 ; vrn by NMOS, 20 kOhm or less
XCn0u0 lsbn bn0 cap_mim_m3_1 W=2.9 L=2.9 ; unit C, 18.6 fF at tt

* switch the n side dummy, 1C on the LSB array
XMcndn bnd prep vcm vss nfet_01v8 L=0.15 W=0.42 ; precharge
XMcndp bnd pren vcm vdd pfet_01v8 L=0.15 W=0.42 ; precharge, PMOS half
XMindn bnd tinp vin vss nfet_01v8 L=0.15 W=0.42 ; sampling gate, as bit 0
XMindp bnd tinn vin vdd pfet_01v8 L=0.15 W=0.42 ; sampling gate, PMOS half
XMrndp bnd refn vrp vdd pfet_01v8 L=0.15 W=0.42 ; dummy on vrp
XCndu0 lsbn bnd cap_mim_m3_1 W=2.9 L=2.9 ; dummy unit, makes the LSB array 16C

* bridge and reset the n side top plates
XCnbr topn lsbn cap_mim_m3_1 W=2.9 L=3.19 ; (16C + 7.7 fF)/15, so the LSB array weighs exactly 1C
XMtnn topn topr vcm vss nfet_01v8 L=0.15 W=4 ; top reset, 45 kOhm into 310 fF at ss_cold
XMtnp topn toprn vcm vdd pfet_01v8 L=0.15 W=4 ; top reset, PMOS half
XMlnn lsbn topr vcm vss nfet_01v8 L=0.15 W=4 ; LSB top reset, 4.7 fF of junction counted in the bridge
XMlnp lsbn toprn vcm vdd pfet_01v8 L=0.15 W=4 ; LSB top reset, PMOS half

* add estimated wire loads
Cwiretopp topp vss 5f
Cwiretopn topn vss 5f
Cwirelsbp lsbp vss 3f
Cwirelsbn lsbn vss 3f
.ends
