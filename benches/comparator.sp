* Comparator offset, delay, kickback, decisions and glitches

* supplies, A and B0 on their own for the power figures
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddx vddx 0 {vdd}
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k

* bias currents from the supply, 100 nA at 1 MHz and 12.5 nA at 125 kHz
iba vdda iba 100n
ibb0 vddb ibb0 100n
ibbp vddx ibbp 100n
ibbn vddx ibbn 100n
ibc vddx ibc 12.5n
ibd vddx ibd 12.5n
ibe vddx ibe 100n
ibf vddx ibf 12.5n
ibk vddx ibk 100n

* phases at 1 MHz, CLKA rising at 0
vph1f ph1fsrc 0 pulse(0 {vdd} 40n 2n 2n 448n 1u)
rph1f ph1fsrc ph1f 100
vph2f ph2fsrc 0 pulse(0 {vdd} 510n 2n 2n 478n 1u)
rph2f ph2fsrc ph2f 100

* phases at 125 kHz, same gaps
vph1s ph1ssrc 0 pulse(0 {vdd} 40n 2n 2n 3948n 8u)
rph1s ph1ssrc ph1s 100
vph2s ph2ssrc 0 pulse(0 {vdd} 4010n 2n 2n 3978n 8u)
rph2s ph2ssrc ph2s 100

* select pins, static
vsello sello 0 0
vselhi selhisrc 0 {vdd}
rselhi selhisrc selhi 100

* top plates follow their source in ph1 and float in ph2, as in the SAR
vtopset topset 0 pulse(0 1 60n 2n 2n 376n 1u)
.model topswitch sw vt=0.5 vh=0.1 ron=10k roff=1e15

* A: integrator input, 1 MHz bias, ramp -1.2 mV to +1.2 mV and back, 0.24 mV a strobe, then the smallest
* inputs, one a cycle from 21 us: +0.5 mV, -0.5 mV, +3 uV, -3 uV, 0, +3 uV, -0.5 mV, 0, changed in ph2
.param small1=0.5m small2=-0.5m small3=3u small4=-3u small5=0 small6=3u small7=-0.5m small8=0
vxa xasrc 0 pwl(0 -1.2m 10u 1.2m 20u -1.2m 20.6u -1.2m 20.602u {small1} 21.6u {small1} 21.602u {small2}
+ 22.6u {small2} 22.602u {small3} 23.6u {small3} 23.602u {small4} 24.6u {small4} 24.602u {small5}
+ 25.6u {small5} 25.602u {small6} 26.6u {small6} 26.602u {small7} 27.6u {small7} 27.602u {small8})
bxap inpa 0 v=0.88 + v(xasrc)/2
bxan inna 0 v=0.88 - v(xasrc)/2
xcmpa vdda 0 inpa inna vcm vcm sello ph1f ph2f iba d_a db_a comparator
cda d_a 0 60f
cdba db_a 0 60f

* B0, BP, BN: top plates, 1 MHz bias, the same ramp with the integrator held at 0, +VR and -VR, B0 then the same
* smallest inputs, changed in ph1
vxb xbsrc 0 pwl(0 -1.2m 10u 1.2m 20u -1.2m 21.1u -1.2m 21.102u {small1} 22.1u {small1} 22.102u {small2}
+ 23.1u {small2} 23.102u {small3} 24.1u {small3} 24.102u {small4} 25.1u {small4} 25.102u {small5}
+ 26.1u {small5} 26.102u {small6} 27.1u {small6} 27.102u {small7} 28.1u {small7} 28.102u {small8})
bxbp xbpsrc 0 v=0.9 + v(xbsrc)/2
bxbn xbnsrc 0 v=0.9 - v(xbsrc)/2
sb0p xbpsrc dacpb0 topset 0 topswitch
sb0n xbnsrc dacnb0 topset 0 topswitch
ctpb0 dacpb0 0 350f
ctnb0 dacnb0 0 350f
xcmpb0 vddb 0 vcm vcm dacpb0 dacnb0 selhi ph1f ph2f ibb0 d_b0 db_b0 comparator
cdb0 d_b0 0 60f
cdbb0 db_b0 0 60f
vintp intpsrc 0 {0.9 + vr/2}
vintn intnsrc 0 {0.9 - vr/2}
rintp intpsrc intp 10k
rintn intnsrc intn 10k
sbpp xbpsrc dacpbp topset 0 topswitch
sbpn xbnsrc dacnbp topset 0 topswitch
ctpbp dacpbp 0 350f
ctnbp dacnbp 0 350f
xcmpbp vddx 0 intp intn dacpbp dacnbp selhi ph1f ph2f ibbp d_bp db_bp comparator
cdbp d_bp 0 60f
cdbbp db_bp 0 60f
sbnp xbpsrc dacpbn topset 0 topswitch
sbnn xbnsrc dacnbn topset 0 topswitch
ctpbn dacpbn 0 350f
ctnbn dacnbn 0 350f
xcmpbn vddx 0 intn intp dacpbn dacnbn selhi ph1f ph2f ibbn d_bn db_bn comparator
cdbn d_bn 0 60f
cdbbn db_bn 0 60f

* C: top plates, 125 kHz bias, -200 mV, +1 mV, +200 mV, -1 mV, settled before ph1 as the DAC is
vxcp xcpsrc 0 pwl(0 0.8 7.995u 0.8 8.005u 0.9005 15.995u 0.9005 16.005u 1.0 23.995u 1.0 24.005u 0.8995)
vxcn xcnsrc 0 pwl(0 1.0 7.995u 1.0 8.005u 0.8995 15.995u 0.8995 16.005u 0.8 23.995u 0.8 24.005u 0.9005)
rxcp xcpsrc dacpc 10k
rxcn xcnsrc dacnc 10k
ctpc dacpc 0 350f
ctnc dacnc 0 350f
xcmpc vddx 0 vcm vcm dacpc dacnc selhi ph1s ph2s ibc d_c db_c comparator
cdc d_c 0 60f
cdbc db_c 0 60f

* D: integrator input, 125 kHz bias, -0.5 V, +1 mV, +0.5 V, -1 mV, each moved 100 ns into ph2
vxdp xdpsrc 0 pwl(0 0.65 4.01u 0.65 4.11u 0.9005 12.01u 0.9005 12.11u 1.15 20.01u 1.15 20.11u 0.8995)
vxdn xdnsrc 0 pwl(0 1.15 4.01u 1.15 4.11u 0.8995 12.01u 0.8995 12.11u 0.65 20.01u 0.65 20.11u 0.9005)
rxdp xdpsrc inpd 10k
rxdn xdnsrc innd 10k
xcmpd vddx 0 inpd innd vcm vcm sello ph1s ph2s ibd d_d db_d comparator
cdd d_d 0 60f
cdbd db_d 0 60f

* integrator-like phases, 20 ns from ph2 falling to ph1 rising as the clock generator gives
vph1e ph1esrc 0 pulse(0 {vdd} 40n 2n 2n 448n 1u)
rph1e ph1esrc ph1e 100
vph2e ph2esrc 0 pulse(0 {vdd} 510n 2n 2n 508n 1u)
rph2e ph2esrc ph2e 100
vph1g ph1gsrc 0 pulse(0 {vdd} 40n 2n 2n 3948n 8u)
rph1g ph1gsrc ph1g 100
vph2g ph2gsrc 0 pulse(0 {vdd} 4010n 2n 2n 4008n 8u)
rph2g ph2gsrc ph2g 100

* E: integrator output at 1 MHz bias, each new value reached by a ramp during ph2 and held to the strobe
vxe xesrc 0 pwl(0 0 0.55u 0 0.95u 0.650 1.55u 0.650 1.95u 1.301 2.55u 1.301 2.95u 0.951 3.55u 0.951 3.95u 1.624
+ 4.55u 1.624 4.95u 0.207 5.55u 0.207 5.95u 0.157 6.55u 0.157 6.95u 0.106 7.55u 0.106 7.95u -0.244
+ 8.55u -0.244 8.95u -0.056 9.55u -0.056 9.95u 0.006 10.55u 0.006 10.95u -0.650 11.55u -0.650 11.95u -0.006
+ 12.55u -0.006 12.95u 1.000 13.55u 1.000 13.95u -0.005 14.55u -0.005 14.95u -1.600 15.55u -1.600 15.95u 0.005)
bxep xepsrc 0 v=0.88 + v(xesrc)/2
bxen xensrc 0 v=0.88 - v(xesrc)/2
rxep xepsrc inpe 10k
rxen xensrc inne 10k
cloadep inpe 0 500f
cloaden inne 0 500f
xcmpe vddx 0 inpe inne vcm vcm sello ph1e ph2e ibe d_e db_e comparator
cde d_e 0 60f
cdbe db_e 0 60f

* F: the same at 125 kHz bias, ramps over most of ph2, each small input after a large one of the other sign
vxf xfsrc 0 pwl(0 0 4.1u 0 7.9u 0.650 12.1u 0.650 15.9u -0.006 20.1u -0.006 23.9u -1.600 28.1u -1.600 31.9u 0.006)
bxfp xfpsrc 0 v=0.88 + v(xfsrc)/2
bxfn xfnsrc 0 v=0.88 - v(xfsrc)/2
rxfp xfpsrc inpf 10k
rxfn xfnsrc innf 10k
cloadfp inpf 0 500f
cloadfn innf 0 500f
xcmpf vddx 0 inpf innf vcm vcm sello ph1g ph2g ibf d_f db_f comparator
cdf d_f 0 60f
cdbf db_f 0 60f

* K: top plates set to +1 mV in the first ph1, then left floating through eight decisions
vkp kpsrc 0 0.9005
vkn knsrc 0 0.8995
vkr krsrc 0 pwl(0 1 0.438u 1 0.44u 0)
skp kpsrc dacpk krsrc 0 topswitch
skn knsrc dacnk krsrc 0 topswitch
ctpk dacpk 0 350f
ctnk dacnk 0 350f
xcmpk vddx 0 vcm vcm dacpk dacnk selhi ph1f ph2f ibk d_k db_k comparator
cdk d_k 0 60f
cdbk db_k 0 60f

.control
set num_threads=1

* Run at the conversion testbenches' step and settings, because theirs are the decisions that count
option trtol=1 chgtol=1e-13 xmu=0.3
save v(d_a) v(db_a) v(d_b0) v(db_b0) v(d_bp) v(db_bp) v(d_bn) v(db_bn) v(d_c) v(db_c) v(d_d) v(db_d)
save v(d_e) v(db_e) v(d_f) v(db_f) v(d_k) v(db_k)
save v(inpa) v(inna) v(xbpsrc) v(xbnsrc) v(dacpb0) v(dacnb0) v(dacpbp) v(dacnbp) v(dacpbn) v(dacnbn) v(dacpk) v(dacnk)
save v(ph2f) v(ph2s) v(vdda) i(vdda) i(vddb)
tran 10n 36.1u 0 50n

* supply level for the thresholds
meas tran vsupply find v(vdda) at=1u
let half = vsupply/2
let full_low = 0.1*vsupply
let full_high = 0.9*vsupply

* offsets, input midway between the two samples around each flip of the ramp, taken at the strobe on the
* integrator input and as the top plates open
let xa = v(inpa) - v(inna)
let xb0 = v(xbpsrc) - v(xbnsrc)
let xbp = xb0
let xbn = xb0
let tstrobe_a = 40n
let tstrobe_b0 = 440n
let tstrobe_bp = 440n
let tstrobe_bn = 440n
foreach case a b0 bp bn
  meas tran tup when v(d_$case)=$&half rise=1 from=1.5u to=10.5u
  meas tran tdown when v(d_$case)=$&half fall=1 from=11u to=20.5u
  let tmidup = floor(tup/1u)*1u + tstrobe_$case - 0.5u
  let tmiddown = floor(tdown/1u)*1u + tstrobe_$case - 0.5u
  meas tran xup find x$case at=$&tmidup
  meas tran xdown find x$case at=$&tmiddown
  let offset_$case = 500*(xup + xdown)
end
let offset_int_mv = offset_a
let offset_dac_mv = offset_b0
let offset_mv = max(abs(offset_int_mv), abs(offset_dac_mv))
let offset_vr_mv = offset_bp
let offset_minus_vr_mv = offset_bn
let sar_offset_spread_mv = max(max(offset_b0, offset_bp), offset_bn) - min(min(offset_b0, offset_bp), offset_bn)

* delay at the top plates after a large opposite input, 125 kHz bias
meas tran tstrc1 when v(ph2s)=$&half rise=2
meas tran tdc1 when v(d_c)=$&half rise=1 from=8u
meas tran tstrc2 when v(ph2s)=$&half rise=4
meas tran tdc2 when v(d_c)=$&half fall=1 from=24u
let delay_ns = 1e9*max(tdc1 - tstrc1, tdc2 - tstrc2)

* integrator input 1 mV after a 0.5 V swing at 125 kHz bias
let int_wrong_decisions = 0
meas tran dd1 find v(d_d) at=15.99u
meas tran dd2 find v(d_d) at=31.99u
if dd1 lt half
  let int_wrong_decisions = int_wrong_decisions + 1
end
if dd2 gt half
  let int_wrong_decisions = int_wrong_decisions + 1
end

* moving integrator output, 16 strobes at 1 MHz and 4 at 125 kHz, checked as ph1 ends, before the PH2 that uses d
compose expecte values 1 1 1 1 1 1 1 0 0 1 0 0 1 0 0 1
compose expectf values 1 0 0 1
let k = 0
while k lt 16
  let tcheck = (k + 1)*1u + 495n
  meas tran dcheck find v(d_e) at=$&tcheck
  let dhigh = dcheck gt half
  if dhigh ne expecte[k]
    echo "wrong decision at 1 MHz, strobe $&k"
    let int_wrong_decisions = int_wrong_decisions + 1
  end
  let k = k + 1
end
let k = 0
while k lt 4
  let tcheck = (k + 1)*8u + 3995n
  meas tran dcheck find v(d_f) at=$&tcheck
  let dhigh = dcheck gt half
  if dhigh ne expectf[k]
    echo "wrong decision at 125 kHz, strobe $&k"
    let int_wrong_decisions = int_wrong_decisions + 1
  end
  let k = k + 1
end

* smallest inputs, d at STEP of each cycle, where 2 takes either decision
compose expectsmall values 1 0 2 2 2 2 0 2
let small_wrong_decisions = 0
let weak_levels = 0
let k = 0
while k lt 8
  let tstep = (k + 22)*1u - 5n
  meas tran dint find v(d_a) at=$&tstep
  meas tran dtop find v(d_b0) at=$&tstep
  if (dint gt full_low) and (dint lt full_high)
    echo "d of A at $&dint V at STEP, cycle $&k"
    let weak_levels = weak_levels + 1
  end
  if (dtop gt full_low) and (dtop lt full_high)
    echo "d of B0 at $&dtop V at STEP, cycle $&k"
    let weak_levels = weak_levels + 1
  end
  if expectsmall[k] lt 2
    if (dint gt half) ne expectsmall[k]
      echo "wrong decision on the integrator input, cycle $&k"
      let small_wrong_decisions = small_wrong_decisions + 1
    end
    if (dtop gt half) ne expectsmall[k]
      echo "wrong decision on the top plates, cycle $&k"
      let small_wrong_decisions = small_wrong_decisions + 1
    end
  end
  let k = k + 1
end

* glitches: every crossing of d or db that the decisions sampled at STEP do not account for, and every time
* both are high
let glitches = 0
let npoints = length(time)
let period_a = 1u
let period_b0 = 1u
let period_bp = 1u
let period_bn = 1u
let period_c = 8u
let period_d = 8u
let period_e = 1u
let period_f = 8u
let period_k = 1u
foreach case a b0 bp bn c d e f k
  let period = period_$case
  let tfirst = 2*period - 5n
  let tlast = tfirst + floor((36u - tfirst)/period)*period
  let window = (time[1,npoints-1] gt tfirst) * (time[1,npoints-1] lt tlast)
  let highd = v(d_$case) gt half
  let highdb = v(db_$case) gt half
  let both = highd * highdb
  let crossd = mean(abs(highd[1,npoints-1] - highd[0,npoints-2]) * window)*(npoints - 1)
  let crossdb = mean(abs(highdb[1,npoints-1] - highdb[0,npoints-2]) * window)*(npoints - 1)
  let overlaps = mean((both[1,npoints-1] gt both[0,npoints-2]) * window)*(npoints - 1)
  let changes = 0
  meas tran dlast find v(d_$case) at=$&tfirst
  let tstep = tfirst + period
  while tstep le tlast
    meas tran dnow find v(d_$case) at=$&tstep
    if (dnow gt half) ne (dlast gt half)
      let changes = changes + 1
    end
    let dlast = dnow
    let tstep = tstep + period
  end
  let extra = floor((crossd - changes)/2 + (crossdb - changes)/2 + overlaps + 0.5)
  if extra gt 0
    echo "glitches of $case: $&crossd crossings of d, $&crossdb of db, $&changes decision changes, $&overlaps overlaps"
  end
  let glitches = glitches + extra
end

* kickback on the floating top plates at the strobe that flips comparator BP
meas tran tflip when v(d_bp)=$&half rise=1 from=1.5u
let tstrb = floor(tflip/1u)*1u + 510n
let tbefore = tstrb - 5n
let tafter = tstrb + 300n
meas tran vbefore find v(dacpbp) at=$&tbefore
meas tran vkickmax max v(dacpbp) from=$&tbefore to=$&tafter
meas tran vkickmin min v(dacpbp) from=$&tbefore to=$&tafter
meas tran dbefore find xbp at=$&tbefore
meas tran dkickmax max xbp from=$&tbefore to=$&tafter
meas tran dkickmin min xbp from=$&tbefore to=$&tafter
let kick_mv = 1000*max(vkickmax - vbefore, vbefore - vkickmin)
let kick_diff_mv = 1000*max(dkickmax - dbefore, dbefore - dkickmin)

* charge left on floating top plates after eight decisions, both taken in ph1
let xk = v(dacpk) - v(dacnk)
let cmk = (v(dacpk) + v(dacnk))/2
meas tran xkstart find xk at=0.48u
meas tran xkend find xk at=8.48u
meas tran cmkstart find cmk at=0.48u
meas tran cmkend find cmk at=8.48u
let kick_left_uv = 1e6*abs(xkend - xkstart)
let kick_left_cm_mv = 1000*(cmkend - cmkstart)

* power over whole 1 MHz cycles of the ramps
meas tran iavga avg i(vdda) from=2u to=20u
meas tran iavgb avg i(vddb) from=2u to=20u
let power_int_uw = -1e6*vsupply*iavga
let power_dac_uw = -1e6*vsupply*iavgb
let power_uw = max(power_int_uw, power_dac_uw)

print offset_int_mv offset_dac_mv offset_mv offset_vr_mv offset_minus_vr_mv sar_offset_spread_mv
print delay_ns int_wrong_decisions small_wrong_decisions weak_levels glitches
print kick_mv kick_diff_mv kick_left_uv kick_left_cm_mv power_int_uw power_dac_uw power_uw
.endc
.end
