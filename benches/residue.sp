HALIS residue conversions, back to back
.param vin_vr=0.2656
.include converter.spice
.param input_change=80.5u
* The first conversion leaves the SAR at the far end of its range
vinp_source vinp_s 0 pwl(0 {vcm+(vin_vr < 0 ? 0.5031 : -0.3781)*vr/2} {input_change} {vcm+(vin_vr < 0 ? 0.5031 : -0.3781)*vr/2} {input_change+2n} {vcm+vin_vr*vr/2})
vinn_source vinn_s 0 pwl(0 {vcm-(vin_vr < 0 ? 0.5031 : -0.3781)*vr/2} {input_change} {vcm-(vin_vr < 0 ? 0.5031 : -0.3781)*vr/2} {input_change+2n} {vcm-vin_vr*vr/2})

.control
set num_threads=1
save v(vinp_s) v(vinn_s) v(vrp_s) v(vrn_s) v(done) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 10n 129u 0 50n
linearize
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(vinp_s) v(vinn_s) v(vrp_s) v(vrn_s) v(done) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
