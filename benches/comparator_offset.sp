* Comparator offset on the top plates

vddc vddc 0 {vdd}
ibc vddc ibc 100n
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 1k

* phases at 1 MHz, CLKA rising at 0
vph1 ph1src 0 pulse(0 {vdd} 40n 2n 2n 448n 1u)
rph1 ph1src ph1 100
vph2 ph2src 0 pulse(0 {vdd} 510n 2n 2n 478n 1u)
rph2 ph2src ph2 100
vsel selsrc 0 {vdd}
rsel selsrc sel 100

* top plates set in ph1 and floating through ph2 as in the SAR, -5 mV to +5 mV and back, 0.4 mV a strobe
vxp xpsrc 0 pwl(0 0.8975 25u 0.9025 50u 0.8975)
vxn xnsrc 0 pwl(0 0.9025 25u 0.8975 50u 0.9025)
vset setsrc 0 pulse(0 1 60n 2n 2n 376n 1u)
sxp xpsrc dacp setsrc 0 topset
sxn xnsrc dacn setsrc 0 topset
.model topset sw vt=0.5 vh=0.1 ron=10k roff=1e15
ctp dacp 0 350f
ctn dacn 0 350f
xcmp vddc 0 vcm vcm dacp dacn sel ph1 ph2 ibc d db comparator
cd d 0 60f
cdb db 0 60f

.control
set num_threads=1
option trtol=1
save v(d) v(dacp) v(dacn) v(vddc)
tran 10n 50u
meas tran vsupply find v(vddc) at=1u
let half = vsupply/2
let x = v(dacp) - v(dacn)

* input midway between the two strobes around each flip
meas tran tup when v(d)=$&half rise=1 from=2u
meas tran tdown when v(d)=$&half fall=1 from=26u
let tmidup = floor(tup/1u)*1u + 10n
let tmiddown = floor(tdown/1u)*1u + 10n
meas tran xup find x at=$&tmidup
meas tran xdown find x at=$&tmiddown
let offset_mv = 500*(xup + xdown)
let hysteresis_mv = 1000*(xup - xdown)
print offset_mv hysteresis_mv
.endc
.end
