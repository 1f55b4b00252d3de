* CMFB output common-mode error

* supply, VCM and the 100 nA reference
vsup vdd 0 {vdd}
vcm vcm 0 0.9
iref vdd ib 100n

* 1 MHz non-overlapping phases with 2 ns edges
vph1 ph1 0 pulse(0 {vdd} 50n 2n 2n 396n 1u)
vph1b ph1b 0 pulse({vdd} 0 50n 2n 2n 396n 1u)
vph2 ph2 0 pulse(0 {vdd} 550n 2n 2n 396n 1u)
vph2b ph2b 0 pulse({vdd} 0 550n 2n 2n 396n 1u)

xdut vdd 0 outp outn vcm cmc ib ph1 ph1b ph2 ph2b cmfb

* The load stands in for the OTA's CM path. Each output sinks a current set by cmc against the reference
* diode, with 1.4 uS of transconductance (50 nA in weak inversion) and a 100 nA limit, so the loop
* balances with cmc at the diode voltage and the error left is the CMFB's own. A 1 GOhm pull-up gives
* the outputs a DC path and costs under 1 mV. A 5 MOhm resistor and 100 nA hold about 0.4 V across the outputs.
bsp outp 0 i = 100n*tanh(14*(v(cmc) - v(ib)))
bsn outn 0 i = 100n*tanh(14*(v(cmc) - v(ib)))
rupp outp vdd 1g
rupn outn vdd 1g
cop outp 0 1p
con outn 0 1p
rd outp outn 5meg
id outn outp 100n

* start 0.3 V above VCM with cmc low, as after power-up
.ic v(outp)=1.2 v(outn)=1.2 v(cmc)=0.2

.save v(outp) v(outn) v(cmc) v(ib)

.control
set num_threads=1
tran 2n 40u
let cm = (v(outp) + v(outn))/2 - 0.9
let vd = v(outp) - v(outn)
meas tran cm_start find cm at=1u
meas tran cm_end avg cm from=39u to=40u
meas tran vd_end avg vd from=39u to=40u
meas tran cmc_end avg v(cmc) from=39u to=40u
meas tran vref find v(ib) at=40u
let cm_error_mv = 1000*abs(cm_end)
echo "start $&cm_start V, differential $&vd_end V, cmc $&cmc_end V against reference $&vref V"
print cm_error_mv
.endc
.end
