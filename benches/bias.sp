* Bias start-up, clock tracking, settling and supply ripple

* supply ramp with ripple added near the end
.param tramp=10u trip=432u
Vramp vramp 0 pwl(0 0 {tramp} {vdd})
Vstep vrs vramp pulse(0 -25m {trip+0.25u} 2n 2n 1 2)
Vripple vdd vrs pulse(0 50m {trip+1.25u} 2n 2n 998n 2u)

* clock: 1 MHz, 125 kHz from 72 us to 392 us, switched while both are low
V1m c1m 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
V125k c125k 0 pulse(0 {vdd} 0 2n 2n 3998n 8u)
Bclk clkin 0 v = (time > 71.9u && time < 391.9u) ? v(c125k) : v(c1m)
Rclk clkin clka 100

* cells on their own supply ammeters
Vcg vdd vdd_cg 0
Vsc vdd vdd_sc 0
Xcg vdd_cg 0 clka ph1 ph1b ph1d ph2 ph2b ph2d step clockgen
Xbias vdd_sc 0 ph1 ph1b ph2 ph2b ib_ota ib_cmfb ib_cmp scbm

* phase loads: switch drivers of the other blocks, 150 fF beside the cell's own wire estimate
XCl1 ph1 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCl2 ph2 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCl3 ph1d 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCl4 ph2d 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCl5 step 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

* integrator OTA with its CMFB, inputs at VCM
Vcm vcms 0 0.9
Rcm vcms vcm 1k
Rinp vcm inp 1k
Rinn vcm inn 1k
Xota vdd 0 inp inn outp outn cmc ib_ota ota
Xcmfb vdd 0 outp outn vcm cmc ib_cmfb ph1 ph1b ph2 ph2b cmfb

* tail current, read on a replica of the OTA's tail device on the OTA's own bias node
* The OTA is simulated from its extracted layout, whose devices carry no schematic names to probe.
XMtailrep tailrep ib_ota 0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=8
Vtaildrain tailrep 0 0.33

* comparator bias input
XMcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1

.save i(vtaildrain) @m.xbias.xmota.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmcmfb.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmcmp.msky130_fd_pr__pfet_01v8[id] v(vramp) i(vcg) i(vsc) v(clka) v(ph1) v(ph1d) v(ph2) v(ph2d) v(step)

.control
set num_threads=1
tran 5n 448u
let it = -i(vtaildrain)
let vmid = 0.5 * v(vramp)[length(v(vramp)) - 1]

* period averages of the tail current
let t1 = 72u
let t2 = 392u
let t3 = 432u
let n1 = 72
let a1 = vector(n1)
let k = 0
while k < n1
  let ta = k * 1u
  let tb = ta + 1u
  let pa = -1
  meas tran pa avg it from=$&ta to=$&tb
  let a1[k] = pa
  let k = k + 1
end
let n2 = 40
let a2 = vector(n2)
let k = 0
while k < n2
  let ta = t1 + k * 8u
  let tb = ta + 8u
  let pa = -1
  meas tran pa avg it from=$&ta to=$&tb
  let a2[k] = pa
  let k = k + 1
end
let n3 = 56
let a3 = vector(n3)
let k = 0
while k < n3
  let ta = t2 + k * 1u
  let tb = ta + 1u
  let pa = -1
  meas tran pa avg it from=$&ta to=$&tb
  let a3[k] = pa
  let k = k + 1
end

* final values from the last eight periods of each clock
let fast1 = mean(a1[64,71])
let slow = mean(a2[32,39])
let fast2 = mean(a3[32,39])
let tail_ratio = fast2 / slow

* start-up: end of the first period after which every period stays within 1%
let k = n1 - 1
while k >= 0
  if abs(a1[k] - fast1) > 0.01 * fast1
    break
  end
  let k = k - 1
end
let start_us = k + 2

* settling after each clock change, in cycles of the new clock
let k = 39
while k >= 0
  if abs(a2[k] - slow) > 0.01 * slow
    break
  end
  let k = k - 1
end
let settle_down = k + 2
let k = 39
while k >= 0
  if abs(a3[k] - fast2) > 0.01 * fast2
    break
  end
  let k = k - 1
end
let settle_up = k + 2
let settle_cycles = settle_down
if settle_up > settle_down
  let settle_cycles = settle_up
end

* ripple: worst period average against the ripple-free one
let clean = mean(a3[32,39])
let ripple = a3[40,55]
let ripple_pct = 100 * vecmax(abs(ripple - clean)) / clean

* phase timing at 1 MHz after start-up
let tck = -1
let tph2f = -1
let tph2df = -1
let tstep = -1
let tph1r = -1
let tph1f = -1
let tph1df = -1
let tph2r = -1
meas tran tck when v(clka)=$&vmid rise=60
meas tran tph2f when v(ph2)=$&vmid fall=1 from=$&tck
meas tran tph2df when v(ph2d)=$&vmid fall=1 from=$&tck
meas tran tstep when v(step)=$&vmid rise=1 from=$&tck
meas tran tph1r when v(ph1)=$&vmid rise=1 from=$&tck
meas tran tph1f when v(ph1)=$&vmid fall=1 from=$&tck
meas tran tph1df when v(ph1d)=$&vmid fall=1 from=$&tck
meas tran tph2r when v(ph2)=$&vmid rise=1 from=$&tph1f
let ph2d_lag_ns = 1e9 * (tph2df - tph2f)
let step_after_ph2d_ns = 1e9 * (tstep - tph2df)
let step_before_ph1_ns = 1e9 * (tph1r - tstep)
let ph1d_lag_ns = 1e9 * (tph1df - tph1f)
let ph2_after_ph1d_ns = 1e9 * (tph2r - tph1df)

* cell power at 1 MHz
meas tran icg avg i(vcg) from=60u to=70u
meas tran isc avg i(vsc) from=60u to=70u
let p_clockgen_uw = 1e6 * icg * vmid * 2
let p_scbm_uw = 1e6 * isc * vmid * 2
let tail_fast_na = 1e9 * fast2
let tail_slow_na = 1e9 * slow

* bias outputs over the last eight periods of each clock
let ibota = @m.xbias.xmota.msky130_fd_pr__pfet_01v8[id]
let ibcmfb = @m.xbias.xmcmfb.msky130_fd_pr__pfet_01v8[id]
let ibcmp = @m.xbias.xmcmp.msky130_fd_pr__pfet_01v8[id]
meas tran ota_slow avg ibota from=328u to=392u
meas tran cmfb_slow avg ibcmfb from=328u to=392u
meas tran cmp_slow avg ibcmp from=328u to=392u
meas tran ota_fast avg ibota from=424u to=432u
meas tran cmfb_fast avg ibcmfb from=424u to=432u
meas tran cmp_fast avg ibcmp from=424u to=432u
let ib_ota_fast_na = 1e9 * ota_fast
let ib_cmfb_fast_na = 1e9 * cmfb_fast
let ib_cmp_fast_na = 1e9 * cmp_fast
let ib_ota_slow_na = 1e9 * ota_slow
let ib_cmfb_slow_na = 1e9 * cmfb_slow
let ib_cmp_slow_na = 1e9 * cmp_slow

* report
let worst = vecmin(a1)
if vecmin(a2) < worst
  let worst = vecmin(a2)
end
if vecmin(a3) < worst
  let worst = vecmin(a3)
end
if worst > -0.5
  print tail_ratio start_us settle_cycles ripple_pct
  print settle_down settle_up tail_fast_na tail_slow_na
  print p_clockgen_uw p_scbm_uw
  print ib_ota_fast_na ib_cmfb_fast_na ib_cmp_fast_na ib_ota_slow_na ib_cmfb_slow_na ib_cmp_slow_na
else
  echo "a period average failed, no bias figures printed"
end
if tck > 0 and tph2f > 0 and tph2df > 0 and tstep > 0 and tph1r > 0 and tph1f > 0 and tph1df > 0 and tph2r > 0
  print ph1d_lag_ns ph2_after_ph1d_ns ph2d_lag_ns step_after_ph2d_ns step_before_ph1_ns
else
  echo "a phase edge was not found, no timing figures printed"
end

* start again with the supply up at t = 0, from the DC operating point
let vsup = v(vramp)[length(v(vramp)) - 1]
alter @vramp[pwl] = [ 0 $&vsup 10u $&vsup ]
tran 5n 40u
let it = -i(vtaildrain)
let n4 = 40
let a4 = vector(n4)
let k = 0
while k < n4
  let ta = k * 1u
  let tb = ta + 1u
  let pa = -1
  meas tran pa avg it from=$&ta to=$&tb
  let a4[k] = pa
  let k = k + 1
end
let fast_dc = mean(a4[32,39])
let k = n4 - 1
while k >= 0
  if abs(a4[k] - fast_dc) > 0.01 * fast_dc
    break
  end
  let k = k - 1
end
let start_dc_us = k + 2
let tail_dc_na = 1e9 * fast_dc
if vecmin(a4) > -0.5 and start_dc_us < 33
  print start_dc_us tail_dc_na
else
  echo "the DC start did not settle within 32 us, no start_dc_us printed"
end
.endc
.end
