* Converter testbench: sources, controller and DUT
.include ../spice/integrator.spice
.include ../spice/sar.spice
.include ../spice/halis.spice

* Supply, with an optional ramp and square ripple
* A conversion lasts an odd number of ripple half-periods, so conversions after the ripple starts alternate in
* polarity.
.param vcm=0.9 supply_start=1 tramp=1n rst_release=1u mode_level=0 mode_change=1
.param ripple=0 ripple_start=1 ripple_phase=0
vsupply vdd_dc 0 pwl(0 {supply_start*vdd} {tramp} {vdd})
vripple vdd_a vdd_dc pulse(0 {ripple} {ripple_start+ripple_phase} 2n 2n 998n 2u)
vripple_mean vdd vdd_a pwl(0 0 {ripple_start} 0 {ripple_start+2n} {-ripple/2})

* ngspice runs any deck with XSPICE devices at trtol 1 unless xtrtol is set, and the comparator testbenches set
* the same trtol themselves

* Raise the charge floor of the truncation-error check from 10 fC to 100 fC
* The integrator's charges stay above it, so they keep the relative tolerance, while every minimum gate no longer
* forces 20 ps steps. The residue of a tt conversion moved by 1.1 mV against a run with a 1 fC floor.
.option chgtol=1e-13

* Damp the trapezoidal rule
* At the pure rule (xmu 0.5) each step's solution carries the last step's capacitor currents, which ring on the
* stiff logic nodes, and the comparator's latches changed state within one step with no input asserted. 0.3 mixes
* in backward Euler, at 9% more Newton iterations.
.option xmu=0.3

* References, each through its source impedance
vcm_source vcm_s 0 {vcm}
rcm vcm_s vcm 1k
vrp_source vrp_s 0 {vcm+vr/2}
rrp vrp_s vrp 1k
vrn_source vrn_s 0 {vcm-vr/2}
rrn vrn_s vrn 1k
rinp vinp_s vinp 9k
rinn vinn_s vinn 9k

* Clock, reset and mode pins
vclk_source clk_s 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_s clk 100
vrst_source rst_n 0 pwl(0 0 {rst_release} 0 {rst_release+2n} {vdd})
vmode_source mode 0 pwl(0 {mode_level} {mode_change} {mode_level} {mode_change+2n} {vdd-mode_level})

* Controller, co-simulated
abridge_in [clk rst_n mode step d] [dclk drst_n dmode dstep dd] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n
acontrol [dclk drst_n dmode dstep dd]
+ [dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+ dclka drst dinv2 dinv1 dinv0 dswap dhalf dref_en dsel dpre dsmp db7 db6 db5 db4 db3 db2 db1 db0 ddone] control
.model control d_cosim simulation="$ROOT/build/logic/halis_cosim.so"
abridge_out [dclka drst dinv2 dinv1 dinv0 dswap dhalf dref_en dsel dpre dsmp db7 db6 db5 db4 db3 db2 db1 db0]
+ [clka rst inv2 inv1 inv0 swap half ref_en sel pre smp b7 b6 b5 b4 b3 b2 b1 b0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* Code and DONE, as voltages for the record
abridge_code [dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone]
+ [c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done] bridge_code
.model bridge_code dac_bridge out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n

* Converter
xdut vdd 0 vinp vinn vrp vrn vcm clka rst inv0 inv1 inv2 swap half ref_en sel pre smp
+ b7 b6 b5 b4 b3 b2 b1 b0 step d halis
