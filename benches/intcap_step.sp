* Integrator capacitors, one integration step

* supply, levels and control inputs
vsup vdd 0 {vdd}
vcm vcm 0 0.9
vrp vrp 0 1.15
vrn vrn 0 0.65
vinp vinp 0 1.0
vinn vinn 0 0.8
vhi hi 0 {vdd}

* Ideal 1 MHz phases with 2 ns edges; the delayed phases fall 20 ns after the early ones
vph1 ph1 0 pulse(0 {vdd} 0 2n 2n 436n 1u)
vph1d ph1d 0 pulse(0 {vdd} 0 2n 2n 456n 1u)
vph2 ph2 0 pulse(0 {vdd} 500n 2n 2n 436n 1u)
vph2d ph2d 0 pulse(0 {vdd} 500n 2n 2n 456n 1u)
vrst rst 0 pwl(0 {vdd} 980n {vdd} 982n 0)

* The OTA is a behavioural stand-in with a gain of 1e5, outputs at 0.9 V common mode.
* Its output falls on its own side when that summing node rises, as the real OTA's does.
eop outp 0 vol='0.9 - 0.5e5 * (v(sump) - v(sumn))'
eon outn 0 vol='0.9 + 0.5e5 * (v(sump) - v(sumn))'

* differential output
bvo vo 0 v='v(outp) - v(outn)'

* Reset in the first cycle, then one step with d high: C5 from the inputs to the references
xcap vdd 0 vinp vinn vrp vrn vcm sump sumn outp outn ph1 ph1d ph2 ph2d rst 0 0 0 0 0 hi hi 0 intcap

.control
set num_threads=1
tran 0.5n 2u
meas tran vo0 find v(vo) at=0.99u
meas tran vo1 find v(vo) at=1.99u
let expected = (1.0 - 0.8) - (1.15 - 0.65)
let step_error_pct = 100 * ((vo1 - vo0) / expected - 1)
print vo0 vo1 step_error_pct
.endc
.end
