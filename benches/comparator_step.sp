* Comparator decisions against the time step

vddx vddx 0 {vdd}
vvcm vcm 0 0.9
ibg vddx ibg 100n
ibh vddx ibh 100n

* phases at 1 MHz, CLKA rising at 0
vph1 ph1src 0 pulse(0 {vdd} 40n 2n 2n 448n 1u)
rph1 ph1src ph1 100
vph2 ph2src 0 pulse(0 {vdd} 510n 2n 2n 478n 1u)
rph2 ph2src ph2 100
vsello sello 0 0
vselhi selhi 0 {vdd}

* smallest inputs, one a cycle from 1 us: +0.5 mV, -0.5 mV, +3 uV, -3 uV, 0
.param small1=0.5m small2=-0.5m small3=3u small4=-3u small5=0

* G: top plates, set in ph1 and floating in ph2
vxg xgsrc 0 pwl(0 0 1.1u 0 1.102u {small1} 2.1u {small1} 2.102u {small2} 3.1u {small2} 3.102u {small3}
+ 4.1u {small3} 4.102u {small4} 5.1u {small4} 5.102u {small5})
bxgp xgpsrc 0 v=0.9 + v(xgsrc)/2
bxgn xgnsrc 0 v=0.9 - v(xgsrc)/2
vtopset topset 0 pulse(0 1 60n 2n 2n 376n 1u)
.model topswitch sw vt=0.5 vh=0.1 ron=10k roff=1e15
sgp xgpsrc dacpg topset 0 topswitch
sgn xgnsrc dacng topset 0 topswitch
ctpg dacpg 0 350f
ctng dacng 0 350f
xcmpg vddx 0 vcm vcm dacpg dacng selhi ph1 ph2 ibg d_g db_g comparator
cdg d_g 0 60f
cdbg db_g 0 60f

* H: integrator input, changed in ph2
vxh xhsrc 0 pwl(0 0 0.6u 0 0.602u {small1} 1.6u {small1} 1.602u {small2} 2.6u {small2} 2.602u {small3}
+ 3.6u {small3} 3.602u {small4} 4.6u {small4} 4.602u {small5})
bxhp inph 0 v=0.88 + v(xhsrc)/2
bxhn innh 0 v=0.88 - v(xhsrc)/2
xcmph vddx 0 inph innh vcm vcm sello ph1 ph2 ibh d_h db_h comparator
cdh d_h 0 60f
cdbh db_h 0 60f

.control
set num_threads=1
* Use the conversion testbenches' tolerances first
option trtol=1 chgtol=1e-13 xmu=0.3
save v(d_g) v(db_g) v(d_h) v(db_h) v(vddx)

* conversion testbenches' step
tran 10n 6.1u 0 50n
meas tran vsupply find v(vddx) at=1u
let half = vsupply/2
let full_low = 0.1*vsupply
let full_high = 0.9*vsupply
let decisions = vector(10)
let weak_levels = 0
let k = 0
while k lt 5
  let tstep = (k + 2)*1u - 5n
  meas tran dg find v(d_g) at=$&tstep
  meas tran dh find v(d_h) at=$&tstep
  let decisions[2*k] = dg gt half
  let decisions[2*k + 1] = dh gt half
  if ((dg gt full_low) and (dg lt full_high)) or ((dh gt full_low) and (dh lt full_high))
    echo "weak level at STEP, cycle $&k"
    let weak_levels = weak_levels + 1
  end
  let k = k + 1
end
let both_high = vecmax((v(d_g) gt half)*(v(db_g) gt half)) + vecmax((v(d_h) gt half)*(v(db_h) gt half))

* the same at a 0.05 ns step
reset
tran 0.05n 6.1u 0 0.05n
* Count the 0.5 mV inputs, which must not follow the step, apart from the ties of 3 uV and 0 V, whose
* outcome is set by noise in silicon and by the integration error in a run
let step_dependent_decisions = 0
let tie_decisions_following_step = 0
let k = 0
while k lt 5
  let tstep = (k + 2)*1u - 5n
  meas tran dg find v(d_g) at=$&tstep
  meas tran dh find v(d_h) at=$&tstep
  let moved = ((dg gt tran1.half) ne tran1.decisions[2*k]) + ((dh gt tran1.half) ne tran1.decisions[2*k + 1])
  if moved gt 0
    echo "decision of cycle $&k follows the step on $&moved inputs"
  end
  if k lt 2
    let step_dependent_decisions = step_dependent_decisions + moved
  else
    let tie_decisions_following_step = tie_decisions_following_step + moved
  end
  let k = k + 1
end
let both_high_fine = vecmax((v(d_g) gt tran1.half)*(v(db_g) gt tran1.half)) + vecmax((v(d_h) gt tran1.half)*(v(db_h) gt tran1.half))
let weak_levels = tran1.weak_levels
let both_high = tran1.both_high
print weak_levels both_high both_high_fine step_dependent_decisions tie_decisions_following_step
.endc
.end
