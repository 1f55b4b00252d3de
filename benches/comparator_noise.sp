* Comparator first-stage noise estimate

* comparator on the top plates at 0 V, for the integration time
vddc vddc 0 {vdd}
ibc vddc ibc 100n
vvcm vcm 0 0.9
vph1 ph1src 0 pulse(0 {vdd} 40n 2n 2n 448n 1u)
rph1 ph1src ph1 100
vph2 ph2src 0 pulse(0 {vdd} 510n 2n 2n 478n 1u)
rph2 ph2src ph2 100
vsel sel 0 {vdd}
xcmp vddc 0 vcm vcm vcm vcm sel ph1 ph2 ibc d db comparator

* the same input pair held in integration, drains at 1.2 V, tail at sixteen times ib
vinp gp 0 dc 0.9 ac 1
vinn gn 0 0.9
.param wpair=10 lpair=1
xin1 di1 gp cs 0 sky130_fd_pr__nfet_01v8 W={wpair} L={lpair} nf=2 ad={0.29*wpair/2} as={0.29*wpair} pd={2*(wpair/2 + 0.29)} ps={4*(wpair/2 + 0.29)}
xin2 di2 gn cs 0 sky130_fd_pr__nfet_01v8 W={wpair} L={lpair} nf=2 ad={0.29*wpair/2} as={0.29*wpair} pd={2*(wpair/2 + 0.29)} ps={4*(wpair/2 + 0.29)}
itail cs 0 1.6u
vd1 vhold di1 0
vd2 vhold di2 0
vhold vhold 0 1.2
hout1 out1 0 vd1 1meg
hout2 out2 0 vd2 1meg
rout1 out1 0 1g
rout2 out2 0 1g

.control
set num_threads=1

* input-referred density in the white region, at 10 MHz (point 40 of the sweep)
noise v(out1,out2) vinp dec 10 1k 100meg
setplot noise1
let density = inoise_spectrum[40]

* integration time, from the strobe until the drains have fallen by 0.8 V, shorter than to the latch switching point
save v(ph2) v(xcmp.di1) v(vddc)
tran 1n 3u
meas tran vsupply find v(vddc) at=1u
let half = vsupply/2
meas tran tstrobe when v(ph2)=$&half rise=2
meas tran tswitch when v(xcmp.di1)=1.0 fall=1 from=$&tstrobe
let integration_ns = 1e9*(tswitch - tstrobe)

* variance of the average over the integration time
let density_nv = 1e9*noise1.density
let noise_mv = 1e3*noise1.density/sqrt(2*integration_ns*1e-9)
print integration_ns density_nv noise_mv
.endc
.end
