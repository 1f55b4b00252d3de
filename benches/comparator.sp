* Comparator offset, delay, kickback and decisions

* supplies and references, one supply per comparator for its own power figure
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
vdde vdde 0 {vdd}
vddf vddf 0 {vdd}
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k

* bias currents from the supply, 100 nA at 1 MHz and 12.5 nA at 125 kHz
iba vdda iba 100n
ibb vddb ibb 100n
ibc vddc ibc 12.5n
ibd vddd ibd 12.5n
ibe vdde ibe 100n
ibf vddf ibf 12.5n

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

* A: integrator input, 1 MHz bias, ramp -3 mV to +3 mV and back
vxap xapsrc 0 pwl(0 0.8985 12u 0.9015 24u 0.8985)
vxan xansrc 0 pwl(0 0.9015 12u 0.8985 24u 0.9015)
rxap xapsrc inpa 10k
rxan xansrc inna 10k
vdaca dacasrc 0 1.0
vdacan dacansrc 0 0.8
rdaca dacasrc dacpa 1meg
rdacan dacansrc dacna 1meg
xcmpa vdda 0 inpa inna dacpa dacna sello ph1f ph2f iba da dba comparator
XCda da 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCdba dba 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* B: DAC input, 1 MHz bias, same ramp through the top-plate impedance, integrator held at a residue
vxbp xbpsrc 0 pwl(0 0.8985 12u 0.9015 24u 0.8985)
vxbn xbnsrc 0 pwl(0 0.9015 12u 0.8985 24u 0.9015)
rxbp xbpsrc dacpb 1meg
rxbn xbnsrc dacnb 1meg
XCtpb dacpb 0 sky130_fd_pr__cap_mim_m3_1 W=12.8 L=12.8 MF=1
XCtnb dacnb 0 sky130_fd_pr__cap_mim_m3_1 W=12.8 L=12.8 MF=1
vintb intbsrc 0 1.15
vintbn intbnsrc 0 0.65
rintb intbsrc inpb 10k
rintbn intbnsrc innb 10k
xcmpb vddb 0 inpb innb dacpb dacnb selhi ph1f ph2f ibb db_ dbb comparator
XCdb db_ 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCdbb dbb 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* C: DAC input, 125 kHz bias, -200 mV, +1 mV, +200 mV, -1 mV, settled before ph1 as the DAC is
vxcp xcpsrc 0 pwl(0 0.8 7.995u 0.8 8.005u 0.9005 15.995u 0.9005 16.005u 1.0 23.995u 1.0 24.005u 0.8995)
vxcn xcnsrc 0 pwl(0 1.0 7.995u 1.0 8.005u 0.8995 15.995u 0.8995 16.005u 0.8 23.995u 0.8 24.005u 0.9005)
rxcp xcpsrc dacpc 10k
rxcn xcnsrc dacnc 10k
XCtpc dacpc 0 sky130_fd_pr__cap_mim_m3_1 W=12.8 L=12.8 MF=1
XCtnc dacnc 0 sky130_fd_pr__cap_mim_m3_1 W=12.8 L=12.8 MF=1
xcmpc vddc 0 vcm vcm dacpc dacnc selhi ph1s ph2s ibc dc dbc comparator
XCdc dc 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCdbc dbc 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* D: integrator input, 125 kHz bias, -0.5 V, +1 mV, +0.5 V, -1 mV, each moved 100 ns into ph2
vxdp xdpsrc 0 pwl(0 0.65 4.01u 0.65 4.11u 0.9005 12.01u 0.9005 12.11u 1.15 20.01u 1.15 20.11u 0.8995)
vxdn xdnsrc 0 pwl(0 1.15 4.01u 1.15 4.11u 0.8995 12.01u 0.8995 12.11u 0.65 20.01u 0.65 20.11u 0.9005)
rxdp xdpsrc inpd 10k
rxdn xdnsrc innd 10k
xcmpd vddd 0 inpd innd vcm vcm sello ph1s ph2s ibd dd dbd comparator
XCdd dd 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCdbd dbd 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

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
Cloadep inpe 0 500f
Cloaden inne 0 500f
xcmpe vdde 0 inpe inne vcm vcm sello ph1e ph2e ibe de dbe comparator
XCde de 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCdbe dbe 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* F: the same at 125 kHz bias, ramps over most of ph2
vxf xfsrc 0 pwl(0 0 4.1u 0 7.9u 0.650 12.1u 0.650 15.9u -0.006 20.1u -0.006 23.9u 1.624 28.1u 1.624 31.9u 0.005
+ 36.1u 0.005 39.9u -1.600 44.1u -1.600 47.9u 0.106 52.1u 0.106 55.9u -0.244 60.1u -0.244 63.9u 0.006
+ 68.1u 0.006 71.9u -0.650 76.1u -0.650 79.9u -0.005)
bxfp xfpsrc 0 v=0.88 + v(xfsrc)/2
bxfn xfnsrc 0 v=0.88 - v(xfsrc)/2
rxfp xfpsrc inpf 10k
rxfn xfnsrc innf 10k
Cloadfp inpf 0 500f
Cloadfn innf 0 500f
xcmpf vddf 0 inpf innf vcm vcm sello ph1g ph2g ibf df dbf comparator
XCdf df 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCdbf dbf 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

.control
set num_threads=1

* Tighten the truncation-error check, because at the default the latches regenerate inside one 2 ns step and
* land on either state for inputs of a few millivolts.
option trtol=1
save v(da) v(db_) v(dc) v(dd) v(de) v(df) v(inpa) v(inna) v(dacpb) v(dacnb) v(ph1f) v(ph2f) v(ph1s) v(ph2s)
save v(vdda) i(vdda) i(vddb)
tran 2n 82u

* differential inputs
let xa = v(inpa) - v(inna)
let xb = v(dacpb) - v(dacnb)

* supply level for the thresholds
meas tran vsupply find v(vdda) at=1u
let half = vsupply/2

* offsets, input at the midpoint between the last two strobes of each flip
meas tran tupa when v(da)=$&half rise=1 from=2u
meas tran tdowna when v(da)=$&half fall=1 from=12u
meas tran tupb when v(db_)=$&half rise=1 from=2u
meas tran tdownb when v(db_)=$&half fall=1 from=12u
let tmidupa = tupa - 0.5u
let tmiddowna = tdowna - 0.5u
let tmidupb = tupb - 0.5u
let tmiddownb = tdownb - 0.5u
meas tran xupa find xa at=$&tmidupa
meas tran xdowna find xa at=$&tmiddowna
meas tran xupb find xb at=$&tmidupb
meas tran xdownb find xb at=$&tmiddownb
let offset_int_mv = 500*(xupa + xdowna)
let offset_dac_mv = 500*(xupb + xdownb)
let offset_mv = max(abs(offset_int_mv), abs(offset_dac_mv))

* delay at the DAC input after a large opposite input, 125 kHz bias
meas tran tstrc1 when v(ph2s)=$&half rise=2
meas tran tdc1 when v(dc)=$&half rise=1 from=8u
meas tran tstrc2 when v(ph2s)=$&half rise=4
meas tran tdc2 when v(dc)=$&half fall=1 from=24u
let delay_ns = 1e9*max(tdc1 - tstrc1, tdc2 - tstrc2)

* integrator input 1 mV after a 0.5 V swing at 125 kHz bias
meas tran tstrd1 when v(ph1s)=$&half rise=2
meas tran tstrd2 when v(ph1s)=$&half rise=4
let tcheckd1 = tstrd1 + 500n
let tcheckd2 = tstrd2 + 500n
meas tran dd1 find v(dd) at=$&tcheckd1
meas tran dd2 find v(dd) at=$&tcheckd2
let int_wrong_decisions = 0
if dd1 < half
  let int_wrong_decisions = int_wrong_decisions + 1
end
if dd2 > half
  let int_wrong_decisions = int_wrong_decisions + 1
end

* moving integrator output, 16 strobes at 1 MHz and 10 at 125 kHz, checked 400 ns after each
compose expecte values 1 1 1 1 1 1 1 0 0 1 0 0 1 0 0 1
compose expectf values 1 0 1 1 0 1 0 1 0 0
let k = 0
while k < 16
  let tcheck = (k + 1)*1u + 440n
  meas tran dcheck find v(de) at=$&tcheck
  let dhigh = 0
  if dcheck > half
    let dhigh = 1
  end
  if dhigh ne expecte[k]
    echo "wrong decision at 1 MHz, strobe $&k"
    let int_wrong_decisions = int_wrong_decisions + 1
  end
  let k = k + 1
end
let k = 0
while k < 10
  let tcheck = (k + 1)*8u + 440n
  meas tran dcheck find v(df) at=$&tcheck
  let dhigh = 0
  if dcheck > half
    let dhigh = 1
  end
  if dhigh ne expectf[k]
    echo "wrong decision at 125 kHz, strobe $&k"
    let int_wrong_decisions = int_wrong_decisions + 1
  end
  let k = k + 1
end

* kickback on a floating top plate at the strobe that flips comparator B
meas tran tstrb when v(ph2f)=$&half rise=1 from=$&tmidupb
let tbefore = tstrb - 5n
let tafter = tstrb + 300n
meas tran vbefore find v(dacpb) at=$&tbefore
meas tran vkickmax max v(dacpb) from=$&tbefore to=$&tafter
meas tran vkickmin min v(dacpb) from=$&tbefore to=$&tafter
meas tran dbefore find xb at=$&tbefore
meas tran dkickmax max xb from=$&tbefore to=$&tafter
meas tran dkickmin min xb from=$&tbefore to=$&tafter
let kick_mv = 1000*max(vkickmax - vbefore, vbefore - vkickmin)
let kick_diff_mv = 1000*max(dkickmax - dbefore, dbefore - dkickmin)

* power of comparator A over whole 1 MHz cycles
meas tran iavga avg i(vdda) from=2u to=22u
meas tran iavgb avg i(vddb) from=2u to=22u
let power_int_uw = -1e6*vsupply*iavga
let power_dac_uw = -1e6*vsupply*iavgb
let power_uw = max(power_int_uw, power_dac_uw)

print offset_int_mv offset_dac_mv offset_mv
print delay_ns int_wrong_decisions
print kick_mv kick_diff_mv power_int_uw power_dac_uw power_uw
.endc
.end
