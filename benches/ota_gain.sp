* Integrator OTA open-loop DC gain

* supply and the 1 MHz bias current
vsup vdd 0 {vdd}
iota vdd ib 250n

* The outputs feed back crosswise through 1 GH inductors, so the OTA sits at unity gain at DC only.
* A behavioural loop on cmc stands in for the CMFB and holds the output common mode at 0.9 V.
xota vdd 0 inp inn outp outn cmc ib ota
lfp outp inn 1G
lfn outn inp 1G
cip inp acp 1
cin inn acn 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
ecm cm 0 vol='(v(outp) + v(outn))/2'
lcm cm fc 1G
cfc fc 0 1
ecmc cmc 0 vol='0.45 + 100*(v(fc) - 0.9)'

.control
set num_threads=1
op
let vcm_out = (v(outp) + v(outn))/2
print vcm_out
ac dec 5 0.1 10
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=1
print gain_db
.endc
.end
