* HALIS analog top
.subckt halis vdd vss vinp vinn vrp vrn vcm clka rst inv0 inv1 inv2 swap half ref_en sel pre smp
+ b7 b6 b5 b4 b3 b2 b1 b0 step d
xclock vdd vss clka ph1 ph1b ph1d ph2 ph2b ph2d step clockgen
xbias vdd vss ph1 ph1b ph2 ph2b ib_ota ib_cmfb ib_cmp scbm
xint vdd vss vinp vinn vrp vrn vcm outp outn ph1 ph1b ph1d ph2 ph2b ph2d rst inv0 inv1 inv2 swap half ref_en
+ d db ib_ota ib_cmfb integrator
xsar vdd vss outp outn vrp vrn vcm ph1 ph1d ph2 pre smp sel b7 b6 b5 b4 b3 b2 b1 b0 ib_cmp d db sar
.ends
