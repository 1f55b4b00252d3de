* SAR DAC levels, steps and decisions
.include ../spice/sar.spice

* supply and references
vdd vdd 0 {vdd}
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
vvrp vrpsrc 0 {0.9 + vr/2}
rvrp vrpsrc vrp 1k
vvrn vrnsrc 0 {0.9 - vr/2}
rvrn vrnsrc vrn 1k

* phases at 1 MHz, CLKA rising at each microsecond
vph1 ph1src 0 pulse(0 {vdd} 40n 2n 2n 448n 1u)
rph1 ph1src ph1 100
vph1d ph1dsrc 0 pulse(0 {vdd} 40n 2n 2n 456n 1u)
rph1d ph1dsrc ph1d 100
vph2 ph2src 0 pulse(0 {vdd} 510n 2n 2n 478n 1u)
rph2 ph2src ph2 100

* controls, precharge in cycle 0, sample in cycle 1, SAR select throughout
vpre presrc 0 pwl(0 {vdd} 1.01u {vdd} 1.012u 0)
rpre presrc pre 100
vsmp smpsrc 0 pwl(0 0 1.01u 0 1.012u {vdd} 2.01u {vdd} 2.012u 0)
rsmp smpsrc smp 100
vsel selsrc 0 {vdd}
rsel selsrc sel 100

* codes from cycle 2, in pairs one step apart: 0 1 15 16 31 32 33 34 63 64 127 128 143 144 153 154 191 192 239 240 254 255
vb7 b7src 0 pwl(0 {vdd} 2.01u {vdd} 2.012u 0 13.01u 0 13.012u {vdd})
rb7 b7src b7 100
vb6 b6src 0 pwl(0 0 11.01u 0 11.012u {vdd} 13.01u {vdd} 13.012u 0 19.01u 0 19.012u {vdd})
rb6 b6src b6 100
vb5 b5src 0 pwl(0 0 7.01u 0 7.012u {vdd} 11.01u {vdd} 11.012u 0 12.01u 0 12.012u {vdd} 13.01u {vdd} 13.012u 0 18.01u 0 18.012u {vdd} 19.01u {vdd} 19.012u 0 20.01u 0 20.012u {vdd})
rb5 b5src b5 100
vb4 b4src 0 pwl(0 0 5.01u 0 5.012u {vdd} 7.01u {vdd} 7.012u 0 10.01u 0 10.012u {vdd} 11.01u {vdd} 11.012u 0 12.01u 0 12.012u {vdd} 13.01u {vdd} 13.012u 0 15.01u 0 15.012u {vdd} 19.01u {vdd} 19.012u 0 21.01u 0 21.012u {vdd})
rb4 b4src b4 100
vb3 b3src 0 pwl(0 0 4.01u 0 4.012u {vdd} 5.01u {vdd} 5.012u 0 6.01u 0 6.012u {vdd} 7.01u {vdd} 7.012u 0 10.01u 0 10.012u {vdd} 11.01u {vdd} 11.012u 0 12.01u 0 12.012u {vdd} 13.01u {vdd} 13.012u 0 14.01u 0 14.012u {vdd} 15.01u {vdd} 15.012u 0 16.01u 0 16.012u {vdd} 19.01u {vdd} 19.012u 0 20.01u 0 20.012u {vdd} 21.01u {vdd} 21.012u 0 22.01u 0 22.012u {vdd})
rb3 b3src b3 100
vb2 b2src 0 pwl(0 0 4.01u 0 4.012u {vdd} 5.01u {vdd} 5.012u 0 6.01u 0 6.012u {vdd} 7.01u {vdd} 7.012u 0 10.01u 0 10.012u {vdd} 11.01u {vdd} 11.012u 0 12.01u 0 12.012u {vdd} 13.01u {vdd} 13.012u 0 14.01u 0 14.012u {vdd} 15.01u {vdd} 15.012u 0 18.01u 0 18.012u {vdd} 19.01u {vdd} 19.012u 0 20.01u 0 20.012u {vdd} 21.01u {vdd} 21.012u 0 22.01u 0 22.012u {vdd})
rb2 b2src b2 100
vb1 b1src 0 pwl(0 0 4.01u 0 4.012u {vdd} 5.01u {vdd} 5.012u 0 6.01u 0 6.012u {vdd} 7.01u {vdd} 7.012u 0 9.01u 0 9.012u {vdd} 11.01u {vdd} 11.012u 0 12.01u 0 12.012u {vdd} 13.01u {vdd} 13.012u 0 14.01u 0 14.012u {vdd} 15.01u {vdd} 15.012u 0 17.01u 0 17.012u {vdd} 19.01u {vdd} 19.012u 0 20.01u 0 20.012u {vdd} 21.01u {vdd} 21.012u 0 22.01u 0 22.012u {vdd})
rb1 b1src b1 100
vb0 b0src 0 pwl(0 0 3.01u 0 3.012u {vdd} 5.01u {vdd} 5.012u 0 6.01u 0 6.012u {vdd} 7.01u {vdd} 7.012u 0 8.01u 0 8.012u {vdd} 9.01u {vdd} 9.012u 0 10.01u 0 10.012u {vdd} 11.01u {vdd} 11.012u 0 12.01u 0 12.012u {vdd} 13.01u {vdd} 13.012u 0 14.01u 0 14.012u {vdd} 15.01u {vdd} 15.012u 0 16.01u 0 16.012u {vdd} 17.01u {vdd} 17.012u 0 18.01u 0 18.012u {vdd} 19.01u {vdd} 19.012u 0 20.01u 0 20.012u {vdd} 21.01u {vdd} 21.012u 0 23.01u 0 23.012u {vdd})
rb0 b0src b0 100

* a: residue 0.1 V from the integrator outputs
vxpa xpasrc 0 {0.9 + 0.1/2}
vxna xnasrc 0 {0.9 - 0.1/2}
rxpa xpasrc vipa 10k
rxna xnasrc vina 10k
iiba vdd iba 100n
xsara vdd 0 vipa vina vrp vrn vcm ph1 ph1d ph2 pre smp sel b7 b6 b5 b4 b3 b2 b1 b0 iba da dba sar
XCda da 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCdba dba 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* b: residue -0.37 V from the integrator outputs
vxpb xpbsrc 0 {0.9 + -0.37/2}
vxnb xnbsrc 0 {0.9 - -0.37/2}
rxpb xpbsrc vipb 10k
rxnb xnbsrc vinb 10k
iibb vdd ibb 100n
xsarb vdd 0 vipb vinb vrp vrn vcm ph1 ph1d ph2 pre smp sel b7 b6 b5 b4 b3 b2 b1 b0 ibb db dbb sar
XCdb db 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCdbb dbb 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

.control
set num_threads=1
save v(xsara.topp) v(xsara.topn) v(xsarb.topp) v(xsarb.topn) v(da) v(db) v(vdd)
save v(vrpsrc) v(vrnsrc) v(xpasrc) v(xnasrc) v(xpbsrc) v(xnbsrc)
tran 1n 24u

* references, residues and logic threshold
let vrefs = v(vrpsrc) - v(vrnsrc)
let voas = v(xpasrc) - v(xnasrc)
let vobs = v(xpbsrc) - v(xnbsrc)
meas tran vsupply find v(vdd) at=1u
meas tran vref find vrefs at=1u
meas tran voa find voas at=1u
meas tran vob find vobs at=1u
let half = vsupply/2
let dacpa = v(xsara.topp) - v(xsara.topn)
let dacpb = v(xsarb.topp) - v(xsarb.topn)

* read the DAC just before ph1 falls, the decision just before the next cycle
compose codes values 0 1 15 16 31 32 33 34 63 64 127 128 143 144 153 154 191 192 239 240 254 255
let ncodes = length(codes)
let levela = vector(ncodes)
let levelb = vector(ncodes)
let wrong = 0
let n = 0
while n < ncodes
  let tlevel = (n + 2)*1u + 488n
  let tdecide = (n + 2)*1u + 985n
  meas tran la find dacpa at=$&tlevel
  meas tran lb find dacpb at=$&tlevel
  meas tran dla find v(da) at=$&tdecide
  meas tran dlb find v(db) at=$&tdecide
  let levela[n] = la
  let levelb[n] = lb
  let trial = (codes[n] - 128)*vref/128
  if (trial > voa) ne (dla > half)
    let wrong = wrong + 1
  end
  if (trial > vob) ne (dlb > half)
    let wrong = wrong + 1
  end
  let n = n + 1
end

* mean step from end to end, and each pair against it
let stepa = (levela[ncodes - 1] - levela[0])/255
let stepb = (levelb[ncodes - 1] - levelb[0])/255
let lsb_mv = 500*(stepa + stepb)
let gain = 0.5*(stepa + stepb)/(vref/128)
let dnl_max_lsb = 0
let crossa = 0
let crossb = 0
let n = 0
while n < ncodes
  let dnla = abs((levela[n + 1] - levela[n])/stepa - 1)
  let dnlb = abs((levelb[n + 1] - levelb[n])/stepb - 1)
  let dnl_max_lsb = max(dnl_max_lsb, max(dnla, dnlb))
  if (levela[n] <= 0) and (levela[n + 1] > 0)
    let crossa = codes[n] - 128 - levela[n]/(levela[n + 1] - levela[n])
  end
  if (levelb[n] <= 0) and (levelb[n + 1] > 0)
    let crossb = codes[n] - 128 - levelb[n]/(levelb[n + 1] - levelb[n])
  end
  let n = n + 2
end

* zero crossing against the ideal 128 Vo/VR, the worst of both residues
let offseta = crossa - 128*voa/vref
let offsetb = crossb - 128*vob/vref
let offset_lsb = offseta
if abs(offsetb) > abs(offseta)
  let offset_lsb = offsetb
end
let decisions_ok = 0
if wrong = 0
  let decisions_ok = 1
end

print offseta offsetb wrong
print lsb_mv gain dnl_max_lsb offset_lsb decisions_ok
.endc
.end
