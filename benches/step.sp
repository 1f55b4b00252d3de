* Integrator settling after a full step

.include ../spice/integrator.spice

* supply, levels and inputs
vsup vdd 0 {vdd}
vcm0 vcm0 0 0.9
rcm vcm0 vcm 1k
vrp0 vrp0 0 {0.9+vr/2}
rrp vrp0 vrp 1k
vrn0 vrn0 0 {0.9-vr/2}
rrn vrn0 vrn 1k
* 0.4 V in with d low gives a 0.9 V step
vip0 vip0 0 1.1
rip vip0 vinp 9k
vin0 vin0 0 0.7
rin vin0 vinn 9k

* fast clock, nominal bias currents and integrator
vckf ckfp 0 pulse(0 {vdd} 100n 2n 2n 498n 1u)
bckf ckf0 0 v = time < 31.1u ? v(ckfp) : 0
rckf ckf0 ckf 100
xckf vdd 0 ckf f1 f1b f1d f2 f2b f2d fst clockgen
iotaf vdd fbo 250.0n
icmf vdd fbc 100.0n
vrstf frst 0 pwl(0 {vdd} 29.12u {vdd} 29.122u 0)
vreff fref 0 pwl(0 0 29.12u 0 29.122u {vdd} 30.12u {vdd} 30.122u 0)
xf vdd 0 vinp vinn vrp vrn vcm fop fon f1 f1b f1d f2 f2b f2d frst 0 0 0 0 0 fref 0 vdd fbo fbc integrator

* slow clock, nominal bias currents and integrator
vcks cksp 0 pulse(0 {vdd} 100n 2n 2n 3998n 8u)
bcks cks0 0 v = time < 248.1u ? v(cksp) : 0
rcks cks0 cks 100
xcks vdd 0 cks s1 s1b s1d s2 s2b s2d sst clockgen
iotas vdd sbo 31.25n
icms vdd sbc 12.5n
vrsts srst 0 pwl(0 {vdd} 232.12u {vdd} 232.122u 0)
vrefs sref 0 pwl(0 0 232.12u 0 232.122u {vdd} 240.12u {vdd} 240.122u 0)
xs vdd 0 vinp vinn vrp vrn vcm sop son s1 s1b s1d s2 s2b s2d srst 0 0 0 0 0 sref 0 vdd sbo sbc integrator

.save v(f2) v(s2) v(fop) v(fon) v(sop) v(son) v(xf.sump) v(xf.sumn) v(xs.sump) v(xs.sumn)

.control
set num_threads=1

* run until the slow step has had its ph2
tran 2n 241.1u 0 20n

* end of the step's ph2 in each mode
let vsf = v(xf.sump) - v(xf.sumn)
let vof = v(fop) - v(fon)
meas tran te_fast when v(f2)=0.8 fall=1 from=29.6u
let tm_fast = te_fast - 1n
meas tran vs_fast find vsf at=$&tm_fast
meas tran vo_fast find vof at=$&tm_fast
let err_fast = 100*abs(vs_fast)/0.9
echo "fast: Vo $&vo_fast V, summing node $&vs_fast V, error $&err_fast %"
let vss = v(xs.sump) - v(xs.sumn)
let vos = v(sop) - v(son)
meas tran te_slow when v(s2)=0.8 fall=1 from=236.1u
let tm_slow = te_slow - 1n
meas tran vs_slow find vss at=$&tm_slow
meas tran vo_slow find vos at=$&tm_slow
let err_slow = 100*abs(vs_slow)/0.9
echo "slow: Vo $&vo_slow V, summing node $&vs_slow V, error $&err_slow %"

* the worst mode counts, and a step that never arrived fails
let settle_error_pct = err_fast
if err_slow > err_fast
  let settle_error_pct = err_slow
end
if vo_fast < 0.8 | vo_slow < 0.8
  let settle_error_pct = 100
end
print settle_error_pct
.endc
.end
