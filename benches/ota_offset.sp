* OTA offset left after the charge inversion

.include ../spice/integrator.spice

* clock period and reset cycles before the sequence
.param per=1u nwait=8

* supply, references and a zero input, each through its source impedance
vsup vdd 0 {vdd}
vcm_source vcm_s 0 0.9
rcm vcm_s vcm 1k
vrp_source vrp_s 0 {0.9+vr/2}
rrp vrp_s vrp 1k
vrn_source vrn_s 0 {0.9-vr/2}
rrn vrn_s vrn 1k
rinp vcm_s vinp 9k
rinn vcm_s vinn 9k

* bias currents at their 1 MHz values, because the bias cell's own mismatch is not under test here
iota vdd ib_ota 250n
icmfb vdd ib_cmfb 100n

* clock and phases
vclk_source clk_s 0 pulse(0 {vdd} 0 2n 2n {per/2-2n} {per})
rclk clk_s clka 100
xclock vdd 0 clka ph1 ph1b ph1d ph2 ph2b ph2d step clockgen

* Sequence: levels change in the middle of ph2 of the cycle before and are taken at STEP.
* Cycle 0 resets, 1 and 2 integrate with d high then low, 3 to 5 invert, and 6 and 7 integrate
* the swapped input with d high then low, so every ideal Vo after cycle 0 returns to zero.
.param t0={nwait*per-per/4}
vrst_seq qrst 0 pwl(0 {vdd} {t0+per} {vdd} {t0+per+1n} 0)
vref_seq qref 0 pwl(0 0 {t0+per} 0 {t0+per+1n} {vdd} {t0+3*per} {vdd} {t0+3*per+1n} 0
+ {t0+6*per} 0 {t0+6*per+1n} {vdd})
vinv0_seq qinv0 0 pwl(0 0 {t0+3*per} 0 {t0+3*per+1n} {vdd} {t0+4*per} {vdd} {t0+4*per+1n} 0)
vinv1_seq qinv1 0 pwl(0 0 {t0+4*per} 0 {t0+4*per+1n} {vdd} {t0+5*per} {vdd} {t0+5*per+1n} 0)
vinv2_seq qinv2 0 pwl(0 0 {t0+5*per} 0 {t0+5*per+1n} {vdd} {t0+6*per} {vdd} {t0+6*per+1n} 0)
vswap_seq qswap 0 pwl(0 0 {t0+6*per} 0 {t0+6*per+1n} {vdd})
vd_seq qd 0 pwl(0 0 {t0+per} 0 {t0+per+1n} {vdd} {t0+2*per} {vdd} {t0+2*per+1n} 0
+ {t0+6*per} 0 {t0+6*per+1n} {vdd} {t0+7*per} {vdd} {t0+7*per+1n} 0)
abridge_seq [qrst qref qinv0 qinv1 qinv2 qswap qd step] [drst dref dinv0 dinv1 dinv2 dswap dd dstep] bridge_in
aflop_rst drst dstep null null drst_q null flop
aflop_ref dref dstep null null dref_q null flop
aflop_inv0 dinv0 dstep null null dinv0_q null flop
aflop_inv1 dinv1 dstep null null dinv1_q null flop
aflop_inv2 dinv2 dstep null null dinv2_q null flop
aflop_swap dswap dstep null null dswap_q null flop
aflop_d dd dstep null null dd_q ddb_q flop
abridge_ctl [drst_q dref_q dinv0_q dinv1_q dinv2_q dswap_q dd_q ddb_q] [rst ref_en inv0 inv1 inv2 swap d db]
+ bridge_out
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model flop d_dff clk_delay=0.2n set_delay=0.2n reset_delay=0.2n rise_delay=0.2n fall_delay=0.2n

* integrator
xint vdd 0 vinp vinn vrp vrn vcm outp outn ph1 ph1b ph1d ph2 ph2b ph2d rst inv0 inv1 inv2 swap 0 ref_en
+ d db ib_ota ib_cmfb integrator

.save v(outp) v(outn)

.csparam per={per}
.csparam nwait={nwait}
.csparam vr_dm={vr}

.control
set num_threads=1
let tstop = (nwait + 8) * per
let tmax = per / 50
tran 2n $&tstop 0 $&tmax

* Vo at the end of the reset cycle, before and after the inversion, and at the end
let vod = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn)) / 2
let te0 = (nwait + 1) * per - 5n
let te2 = (nwait + 3) * per - 5n
let te5 = (nwait + 6) * per - 5n
let te6 = (nwait + 7) * per - 5n
let te7 = (nwait + 8) * per - 5n
meas tran vo_reset find vod at=$&te0
meas tran vo_before find vod at=$&te2
meas tran vo_after find vod at=$&te5
meas tran vo_end find vod at=$&te7
meas tran cm_end find vcm_out at=$&te7
meas tran vo_step find vod at=$&te6

* error at the residue in LSB13
let step_mv = 1000 * (vo_step - vo_after)
let reset_offset_mv = 1000 * vo_reset
let inversion_sum_mv = 1000 * (vo_before + vo_after)
let offset_lsb = 128 * vo_end / vr_dm
echo "Vo after reset $&vo_reset V, before and after the inversion $&vo_before and $&vo_after V"
echo "step of cycle 6 $&step_mv mV, output common mode $&cm_end V"

* Print no figure for a sequence that never integrated, so the run fails
print reset_offset_mv inversion_sum_mv
if abs(step_mv + 1000 * vr_dm) > 50
  echo "cycle 6 did not integrate -VR"
else
  print offset_lsb
end
.endc
.end
