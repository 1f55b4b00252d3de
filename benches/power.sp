HALIS analog power, continuous conversion at 1 MHz and 125 kHz
.param vin_vr=0.3
.include converter.spice
.param mode_change=150u
vinp_source vinp_s 0 {vcm+vin_vr*vr/2}
vinn_source vinn_s 0 {vcm-vin_vr*vr/2}

.control
set num_threads=1
save v(done) v(vdd) i(vsupply) i(vrp_source) i(vrn_source) i(vcm_source) i(vinp_source) i(vinn_source)
tran 40n 1220u 0 100n

* Take whole conversions only, from one DONE to the next
meas tran fast_from when v(done)=0.5 rise=1
meas tran fast_to when v(done)=0.5 rise=2
meas tran slow_from when v(done)=0.5 rise=4
meas tran slow_to when v(done)=0.5 rise=5
let supply_power = -v(vdd)*i(vsupply)
meas tran fast_power avg supply_power from=fast_from to=fast_to
meas tran slow_power avg supply_power from=slow_from to=slow_to
let analog_fast_uw = fast_power*1e6
let analog_slow_uw = slow_power*1e6
let fast_conversion_us = (fast_to-fast_from)*1e6
let slow_conversion_us = (slow_to-slow_from)*1e6
print analog_fast_uw analog_slow_uw fast_conversion_us slow_conversion_us

* Keep the controller's inputs for its gate-level run
eprvcd dclk drst_n dmode dstep dd > power_inputs.vcd

* Average current out of each reference and input source, for the datasheet
meas tran fast_vrp avg i(vrp_source) from=fast_from to=fast_to
let fast_vrp_na = -1e9*fast_vrp
meas tran slow_vrp avg i(vrp_source) from=slow_from to=slow_to
let slow_vrp_na = -1e9*slow_vrp
meas tran fast_vrn avg i(vrn_source) from=fast_from to=fast_to
let fast_vrn_na = -1e9*fast_vrn
meas tran slow_vrn avg i(vrn_source) from=slow_from to=slow_to
let slow_vrn_na = -1e9*slow_vrn
meas tran fast_vcm avg i(vcm_source) from=fast_from to=fast_to
let fast_vcm_na = -1e9*fast_vcm
meas tran slow_vcm avg i(vcm_source) from=slow_from to=slow_to
let slow_vcm_na = -1e9*slow_vcm
meas tran fast_vinp avg i(vinp_source) from=fast_from to=fast_to
let fast_vinp_na = -1e9*fast_vinp
meas tran slow_vinp avg i(vinp_source) from=slow_from to=slow_to
let slow_vinp_na = -1e9*slow_vinp
meas tran fast_vinn avg i(vinn_source) from=fast_from to=fast_to
let fast_vinn_na = -1e9*fast_vinn
meas tran slow_vinn avg i(vinn_source) from=slow_from to=slow_to
let slow_vinn_na = -1e9*slow_vinn
print fast_vrp_na fast_vrn_na fast_vcm_na fast_vinp_na fast_vinn_na
print slow_vrp_na slow_vrn_na slow_vcm_na slow_vinp_na slow_vinn_na
.endc
.end
