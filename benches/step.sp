* Integrator settling after a full step

.include ../spice/integrator.spice
.include ../spice/sar.spice

* clock period: 1u for the fast mode, 8u for the slow one
.param per=1u

* supply, levels and inputs, each through its source impedance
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

* clock, stopped after the step, and bias cell
vck ckp 0 pulse(0 {vdd} 100n 2n 2n {per/2-2n} {per})
bck ck0 0 v = time < 31*per + 0.1u ? v(ckp) : 0
rck ck0 ck 100
xck vdd 0 ck p1 p1b p1d p2 p2b p2d pst clockgen
xbias vdd 0 p1 p1b p2 p2b ibo0 ibc ibk scbm
vmbo ibo0 ibo 0

* 29 reset cycles, then one integration step
vrst rst 0 pwl(0 {vdd} {29*per+0.12u} {vdd} {29*per+0.122u} 0)
vref ref 0 pwl(0 0 {29*per+0.12u} 0 {29*per+0.122u} {vdd} {30*per+0.12u} {vdd} {30*per+0.122u} 0)
xint vdd 0 vinp vinn vrp vrn vcm op on p1 p1b p1d p2 p2b p2d rst 0 0 0 0 0 ref 0 vdd ibo ibc integrator

* the SAR DAC and the comparator on the outputs, as in the converter
xsar vdd 0 op on vrp vrn vcm p1 p1d p2 0 0 0 0 0 0 0 0 0 0 0 ibk dk dkb sar

.save v(p2) v(op) v(on) v(xint.sump) v(xint.sumn) i(vmbo)

.csparam per={per}

.control
set num_threads=1

* run until the step's ph2 has ended
let tstop = 30.2 * per + 0.1u
let tmax = per / 50
tran 2n $&tstop 0 $&tmax

* OTA bias over the cycles before the step
let ta = 25 * per
let tb = 29 * per
meas tran ib_ota avg i(vmbo) from=$&ta to=$&tb
let ib_ota_na = 1e9 * ib_ota
print ib_ota_na

* end of the step's ph2
let vs = v(xint.sump) - v(xint.sumn)
let vo = v(op) - v(on)
let tf = 29.5 * per + 0.1u
meas tran te when v(p2)=0.8 fall=1 from=$&tf
let tm = te - 1n
meas tran vs_end find vs at=$&tm
meas tran vo_end find vo at=$&tm
let settle_error_pct = 100 * abs(vs_end) / 0.9
echo "Vo $&vo_end V, summing node $&vs_end V"

* a step that never arrived fails
if vo_end < 0.8
  let settle_error_pct = 100
end
print settle_error_pct
.endc
.end
