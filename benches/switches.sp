* Switch on-resistance sweep
* supply and gate drivers
vsup vdd 0 {vdd}
vin ctl 0 0
xmdn on ctl 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp on ctl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn off on 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp off on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swept level and the 1 mV drop
vlev a 0 0.9
eb b0 0 a 0 1
vdrop b b0 1m

* bootstrapped gate one supply above the source
eboot boot 0 vol='v(a) + {vdd}'

* NMOS 1 um
vin1 bn1 b 0
xmn1 bn1 on a 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS 1 um
vip1 bp1 b 0
xmp1 bp1 off a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transmission gate 1 um + 1 um
vit1 bt1 b 0
xmt1n bt1 on a 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1p bt1 off a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transmission gate 4 um + 4 um
vit4 bt4 b 0
xmt4n bt4 on a 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4p bt4 off a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bootstrapped NMOS 1 um
vib1 bb1 b 0
xmb1 bb1 boot a 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
dc vlev 0.3 1.5 0.01

* convert currents to on-resistance in kOhm
let rn1 = 1e-6/abs(i(vin1))
let rp1 = 1e-6/abs(i(vip1))
let rt1 = 1e-6/abs(i(vit1))
let rt4 = 1e-6/abs(i(vit4))
let rb1 = 1e-6/abs(i(vib1))

* print each switch at the levels that matter
let rn1_400_kohm = rn1[10]
print rn1_400_kohm
let rn1_650_kohm = rn1[35]
print rn1_650_kohm
let rn1_900_kohm = rn1[60]
print rn1_900_kohm
let rn1_1150_kohm = rn1[85]
print rn1_1150_kohm
let rn1_1400_kohm = rn1[110]
print rn1_1400_kohm
let rp1_400_kohm = rp1[10]
print rp1_400_kohm
let rp1_650_kohm = rp1[35]
print rp1_650_kohm
let rp1_900_kohm = rp1[60]
print rp1_900_kohm
let rp1_1150_kohm = rp1[85]
print rp1_1150_kohm
let rp1_1400_kohm = rp1[110]
print rp1_1400_kohm
let rt1_400_kohm = rt1[10]
print rt1_400_kohm
let rt1_650_kohm = rt1[35]
print rt1_650_kohm
let rt1_900_kohm = rt1[60]
print rt1_900_kohm
let rt1_1150_kohm = rt1[85]
print rt1_1150_kohm
let rt1_1400_kohm = rt1[110]
print rt1_1400_kohm
let rt4_400_kohm = rt4[10]
print rt4_400_kohm
let rt4_650_kohm = rt4[35]
print rt4_650_kohm
let rt4_900_kohm = rt4[60]
print rt4_900_kohm
let rt4_1150_kohm = rt4[85]
print rt4_1150_kohm
let rt4_1400_kohm = rt4[110]
print rt4_1400_kohm
let rb1_400_kohm = rb1[10]
print rb1_400_kohm
let rb1_650_kohm = rb1[35]
print rb1_650_kohm
let rb1_900_kohm = rb1[60]
print rb1_900_kohm
let rb1_1150_kohm = rb1[85]
print rb1_1150_kohm
let rb1_1400_kohm = rb1[110]
print rb1_1400_kohm
.endc
.end
