* SAR level, split DAC and shared comparator
.subckt sar vdd vss vip vin vrp vrn vcm ph1 ph1d ph2 pre smp sel b7 b6 b5 b4 b3 b2 b1 b0 ib_cmp d db
xdac vdd vss vip vin vrp vrn vcm topp topn ph1 ph1d pre smp b7 b6 b5 b4 b3 b2 b1 b0 sardac
xcmp vdd vss vip vin topp topn sel ph1 ph2 ib_cmp d db comparator
.ends
