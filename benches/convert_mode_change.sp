HALIS conversion at 1 MHz right after a change from 125 kHz
.param vin_vr=0.3
.include converter.spice

* Start at 125 kHz, and drop MODE at 200 us, 25 slow cycles into the bias wait
.param mode_level={vdd} mode_change=200u
vinp_source vinp_s 0 {vcm+vin_vr*vr/2}
vinn_source vinn_s 0 {vcm-vin_vr*vr/2}

.control
set num_threads=1
save v(vinp_s) v(vinn_s) v(vrp_s) v(vrn_s) v(done) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 40n 340u 0 50n
linearize
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(vinp_s) v(vinn_s) v(vrp_s) v(vrn_s) v(done) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
