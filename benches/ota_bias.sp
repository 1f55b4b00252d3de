* Bias currents of the integrator at each clock

* supply, and the clock at 1 MHz until 40 us and 125 kHz after
vsup vdd 0 {vdd}
vck1m ck1m 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
vck125k ck125k 0 pulse(0 {vdd} 0 2n 2n 3998n 8u)
bclk clkin 0 v = time < 39.9u ? v(ck1m) : v(ck125k)
rclk clkin clka 100

* clock generator and bias cell
xclock vdd 0 clka ph1 ph1b ph1d ph2 ph2b ph2d step clockgen
xbias vdd 0 ph1 ph1b ph2 ph2b ib_ota ib_cmfb ib_cmp scbm

* each output into a diode like the one that it feeds, through an ammeter
vmota ib_ota ib_ota_d 0
xmota ib_ota_d ib_ota_d 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
vmcmfb ib_cmfb ib_cmfb_d 0
xmcmfb ib_cmfb_d ib_cmfb_d 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
vmcmp ib_cmp ib_cmp_d 0
xmcmp ib_cmp_d ib_cmp_d 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1

.save i(vmota) i(vmcmfb) i(vmcmp)

.control
set num_threads=1
tran 5n 264u 0 50n

* averages over the last periods before and after the clock change
meas tran ota_fast avg i(vmota) from=32u to=40u
meas tran cmfb_fast avg i(vmcmfb) from=32u to=40u
meas tran cmp_fast avg i(vmcmp) from=32u to=40u
meas tran ota_slow avg i(vmota) from=232u to=264u
meas tran cmfb_slow avg i(vmcmfb) from=232u to=264u
meas tran cmp_slow avg i(vmcmp) from=232u to=264u
.endc
.end
