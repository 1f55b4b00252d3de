* OTA tail current against the clock rate

* supply ramp, then a clock of period per
.param per=1u
.csparam period={per}
Vramp vdd 0 pwl(0 0 10u {vdd})
Vclk clkin 0 pulse(0 {vdd} 0 2n 2n {per/2-2n} {per})
Rclk clkin clka 100

* clock generator and bias, phase loads as in the bias bench
Xcg vdd 0 clka ph1 ph1b ph1d ph2 ph2b ph2d step clockgen
Xbias vdd 0 ph1 ph1b ph2 ph2b ib_ota ib_cmfb ib_cmp scbm
XCl1 ph1 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCl2 ph2 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCl3 ph1d 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCl4 ph2d 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCl5 step 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

* OTA and CMFB on their bias, inputs at VCM
Vcm vcms 0 0.9
Rcm vcms vcm 1k
Rinp vcm inp 1k
Rinn vcm inn 1k
Xota vdd 0 inp inn outp outn cmc ib_ota ota
Xcmfb vdd 0 outp outn vcm cmc ib_cmfb ph1 ph1b ph2 ph2b cmfb
XMcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1

* tail current on a replica of the OTA's tail device, as in the bias bench
XMtailrep tailrep ib_ota 0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=8
Vtaildrain tailrep 0 0.33

.save i(vtaildrain)

.control
set num_threads=1

* Run 30 us plus 40 cycles, and average the tail current over the last eight
let tstop = 30u + 40*period
let tmax = period/100
tran $&tmax $&tstop 0 $&tmax
let it = -i(vtaildrain)
let ta = tstop - 8*period
meas tran tail avg it from=$&ta to=$&tstop
let tail_na = tail*1e9
let clock_khz = 1e-3/period
print clock_khz tail_na
.endc
.end
