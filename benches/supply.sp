HALIS supply ripple, three conversions
.param vin_vr=0.3
.include converter.spice

* Place the ripple edges at CLK rising, just before PH1 falls or just before PH2 rises, one place for each input
.param ripple=50m ripple_start=81u
.param ripple_phase={vin_vr < -0.5 ? 0 : vin_vr < 0 ? 498n : vin_vr < 0.5 ? 520n : 0}
vinp_source vinp_s 0 {vcm+vin_vr*vr/2}
vinn_source vinn_s 0 {vcm-vin_vr*vr/2}

.control
set num_threads=1
save v(vinp_s) v(vinn_s) v(vrp_s) v(vrn_s) v(done) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 10n 176u 0 50n
linearize
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(vinp_s) v(vinn_s) v(vrp_s) v(vrn_s) v(done) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
