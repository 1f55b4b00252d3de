HALIS power, continuous conversion at 1 MHz and 125 kHz
.param vin_vr=0.3
.include converter.spice
.param mode_change=150u
vinp_source vinp_s 0 {vcm+vin_vr*vr/2}
vinn_source vinn_s 0 {vcm-vin_vr*vr/2}

.control
set num_threads=1
save v(done) v(vdd) i(vsupply)
tran 40n 1220u 0 100n

* Take whole conversions only, from one DONE to the next
meas tran fast_from when v(done)=0.5 rise=1
meas tran fast_to when v(done)=0.5 rise=2
meas tran slow_from when v(done)=0.5 rise=4
meas tran slow_to when v(done)=0.5 rise=5
let supply_power = -v(vdd)*i(vsupply)
meas tran fast_power avg supply_power from=fast_from to=fast_to
meas tran slow_power avg supply_power from=slow_from to=slow_to
let fast_uw = fast_power*1e6
let slow_uw = slow_power*1e6
let fast_conversion_us = (fast_to-fast_from)*1e6
let slow_conversion_us = (slow_to-slow_from)*1e6
print fast_uw slow_uw fast_conversion_us slow_conversion_us
.endc
.end
