HALIS conversion at 1 MHz
.param vin_vr=0.3
.include converter.spice
vinp_source vinp_s 0 {vcm+vin_vr*vr/2}
vinn_source vinn_s 0 {vcm-vin_vr*vr/2}

.control
set num_threads=1
save v(xdut.outp) v(xdut.outn) v(vinp_s) v(vinn_s) v(vrp_s) v(vrn_s) v(done) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 10n 83u 0 50n

* Record the residue that the SAR converts, held by the integrator until the next reset
let residue_v = v(xdut.outp)-v(xdut.outn)
meas tran residue find residue_v when v(done)=0.5 rise=1
let residue_mv = residue*1000
print residue_mv

linearize
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(vinp_s) v(vinn_s) v(vrp_s) v(vrn_s) v(done) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
