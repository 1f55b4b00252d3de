* Integrator residue at a DC input

.include ../spice/integrator.spice

* input, clock period and bias wait in cycles, longer at 125 kHz where the bias cell starts slower
.param vin_vr=0.8 per=1u
.param nwait={per > 2u ? 24 : 16}

* supply, references and input, each through its source impedance
vsup vdd 0 {vdd}
vcm_source vcm_s 0 0.9
rcm vcm_s vcm 1k
vrp_source vrp_s 0 {0.9+vr/2}
rrp vrp_s vrp 1k
vrn_source vrn_s 0 {0.9-vr/2}
rrn vrn_s vrn 1k
vinp_source vinp_s 0 {0.9+vin_vr*vr/2}
rinp vinp_s vinp 9k
vinn_source vinn_s 0 {0.9-vin_vr*vr/2}
rinn vinn_s vinn 9k

* clock, phases and bias cell
vclk_source clk_s 0 pulse(0 {vdd} 0 2n 2n {per/2-2n} {per})
rclk clk_s clka 100
xclock vdd 0 clka ph1 ph1b ph1d ph2 ph2b ph2d step clockgen
xbias vdd 0 ph1 ph1b ph2 ph2b ib_ota ib_cmfb ib_cmp scbm
xmcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1

* Sequence: each level changes in the middle of ph2 of the cycle before and is taken at STEP, as the
* controller's outputs are. Cycle 0 is the reset cycle, 1 to 16 period 1, 17 to 19 the inversion,
* 20 to 35 period 3, 36 the halving and 37 the SAR sample.
.param t0={nwait*per-per/4}
vrst_seq qrst 0 pwl(0 {vdd} {t0+per} {vdd} {t0+per+1n} 0)
vref_seq qref 0 pwl(0 0 {t0+per} 0 {t0+per+1n} {vdd} {t0+17*per} {vdd} {t0+17*per+1n} 0
+ {t0+20*per} 0 {t0+20*per+1n} {vdd} {t0+37*per} {vdd} {t0+37*per+1n} 0)
vinv0_seq qinv0 0 pwl(0 0 {t0+17*per} 0 {t0+17*per+1n} {vdd} {t0+18*per} {vdd} {t0+18*per+1n} 0)
vinv1_seq qinv1 0 pwl(0 0 {t0+18*per} 0 {t0+18*per+1n} {vdd} {t0+19*per} {vdd} {t0+19*per+1n} 0)
vinv2_seq qinv2 0 pwl(0 0 {t0+19*per} 0 {t0+19*per+1n} {vdd} {t0+20*per} {vdd} {t0+20*per+1n} 0)
vswap_seq qswap 0 pwl(0 0 {t0+20*per} 0 {t0+20*per+1n} {vdd} {t0+36*per} {vdd} {t0+36*per+1n} 0)
vhalf_seq qhalf 0 pwl(0 0 {t0+36*per} 0 {t0+36*per+1n} {vdd} {t0+37*per} {vdd} {t0+37*per+1n} 0)
abridge_seq [qrst qref qinv0 qinv1 qinv2 qswap qhalf step] [drst dref dinv0 dinv1 dinv2 dswap dhalf dstep] bridge_in
aflop_rst drst dstep null null drst_q null flop
aflop_ref dref dstep null null dref_q null flop
aflop_inv0 dinv0 dstep null null dinv0_q null flop
aflop_inv1 dinv1 dstep null null dinv1_q null flop
aflop_inv2 dinv2 dstep null null dinv2_q null flop
aflop_swap dswap dstep null null dswap_q null flop
aflop_half dhalf dstep null null dhalf_q null flop
abridge_ctl [drst_q dref_q dinv0_q dinv1_q dinv2_q dswap_q dhalf_q] [rst ref_en inv0 inv1 inv2 swap half] bridge_out

* comparator model, the sign of the output taken as ph1 rises
bvo vo 0 v = v(outp) - v(outn)
abridge_sign [vo] [dvo] bridge_sign
abridge_strobe [ph1] [dph1] bridge_in
aflop_cmp dvo dph1 null null dd ddb flop
abridge_d [dd ddb] [d db] bridge_out
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n
.model bridge_sign adc_bridge in_low=0 in_high=0 rise_delay=0.2n fall_delay=0.2n
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model flop d_dff clk_delay=0.2n set_delay=0.2n reset_delay=0.2n rise_delay=0.2n fall_delay=0.2n

* integrator
xint vdd 0 vinp vinn vrp vrn vcm outp outn ph1 ph1b ph1d ph2 ph2b ph2d rst inv0 inv1 inv2 swap half ref_en
+ d db ib_ota ib_cmfb integrator

.save v(outp) v(outn) v(d)

.csparam per={per}
.csparam nwait={nwait}
.csparam vin_dm={vin_vr*vr}
.csparam vr_dm={vr}
.csparam vmid={vdd/2}

.control
set num_threads=1
let tstop = (nwait + 38) * per
let tmax = per / 50
tran 2n $&tstop 0 $&tmax

* Follow the charge equations with the decisions that were taken, and compare Vo with them at the end
* of every cycle.
let vod = v(outp) - v(outn)
let dec = vector(38)
let ideal = vector(38)
let err = vector(38)
let j = 1
while j < 37
  let tj = (nwait + j + 0.75) * per
  meas tran dj find v(d) at=$&tj
  let dec[j] = -1
  if dj > vmid
    let dec[j] = 1
  end
  let sgn = 1
  if j > 19
    let sgn = -1
  end
  if j < 17 | j > 19
    let ideal[j] = ideal[j - 1] + sgn * vin_dm - dec[j] * vr_dm
  end
  if j = 36
    let ideal[j] = ideal[j - 1] - dec[j] * vr_dm
  end
  if j > 16 & j < 19
    let ideal[j] = ideal[16]
  end
  if j = 19
    let ideal[j] = -ideal[16]
  end
  let te = (nwait + j + 1) * per - 5n
  meas tran vj find vod at=$&te
  let err[j] = 128 * (vj - ideal[j]) / vr_dm
  if j < 17 | j > 19
    let dk = dec[j]
    let ek = err[j]
    echo "cycle $&j: d $&dk, error $&ek LSB13"
  end
  let j = j + 1
end

* residue as the SAR samples it, at the end of ph1 in cycle 37
let ts = (nwait + 37.45) * per
meas tran residue find vod at=$&ts
let residue_ideal = ideal[36]
let residue_error_lsb = 128 * (residue - residue_ideal) / vr_dm
let dc_error_lsb = abs(residue_error_lsb)
print residue residue_ideal residue_error_lsb dc_error_lsb
.endc
.end
