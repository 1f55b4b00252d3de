# Block benches at the crossing corners

The specification's three corners (tt, ss_cold and ff_hot) pair the slow process with the low supply, the cold
temperature and high resistors and capacitors, and the fast process with the opposite. The four crossing corners
take the combinations that those three leave out. `make crossings` runs the block benches of the integrator, the
bias and the SAR at each of them (`signoff/crossings/crossings.toml`), with the rows of the block benches and the
OTA and bias rows of the specification, outside CI.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.65 V | 70 C | low |
| ss_hot | ss | 1.65 V | 70 C | high |
| ss_rc_low | ss | 1.65 V | 0 C | low |
| ff_rc_high | ff | 1.95 V | 70 C | high |

The configuration simulates the extracted OTA and CMFB and the other cells from their schematics, as
`signoff/halis.toml` does. `make crossings` also runs `signoff/crossings/crossings_drawn.toml`, which holds the OTA's
two reset networks to the specification's gain and margins at the same corners with the OTA, CMFB and intcap
extracted, as `signoff/integrator_drawn.toml` does at tt, ss_cold and ff_hot. The crossing corners are kept once, in
`signoff/parts/crossing_corners.toml`, which both configurations include. The make target runs two benches at once.

## Results

All figures are from the schematics of every cell (the OTA's before its CM kick detector sink was doubled), run
`signoff run signoff/crossings/crossings.toml -j 1 --out build/signoff/crossings` (the command of `make crossings`
with one job), made before the extracted OTA and CMFB were taken into the converter. The integrator's step and loop
rows come from later runs with the current OTA, in the next section.

| Figure | ff_hot_low | ss_hot | ss_rc_low | ff_rc_high | Limit |
|---|---|---|---|---|---|
| bias.tail_ratio | 8.08 | 8.05 | 8.15 | 8.10 | 6.5 to 9.5 |
| bias.start_us, after a 10 us ramp | 18 | 18 | 20 | 16 | 200 us max |
| bias.start_dc_us | 11 | 14 | 12 | 13 | 20 us max |
| bias.settle_cycles | 18 | 17 | 19 | 16 | 24 max |
| bias.ripple_pct | 0.77 | 0.76 | 1.01 | 0.64 | 5% max |
| OTA tail, 1 MHz / 125 kHz (nA) | 1848 / 229 | 2564 / 319 | 1602 / 197 | 2427 / 300 | |
| clock generator and bias cell power (uW) | 3.63, 1.06 | 3.88, 1.37 | 3.16, 0.86 | 6.68, 1.67 | |
| integrator_dc.dc_error_lsb, +0.8 VR, 1 MHz | 2.83 | 0.89 | 0.13 | 2.82 | 4 LSB13 max |
| comparator.int_wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| comparator.glitches | 0 | 0 | 0 | **2** | 0 |
| comparator.small_wrong_decisions, weak_levels | 0, 0 | 0, 0 | 0, 0 | 0, 0 | |
| comparator.delay_ns, 125 kHz | 356 | 433 | 450 | 446 | |
| comparator.kick_mv / kick_left_uv | 76.5 / 28.8 | 71.6 / 2.3 | 63.9 / 20.1 | 76.3 / 7.5 | |
| comparator.power_int_uw / power_dac_uw | 1.66 / 1.72 | 1.19 / 1.18 | 0.98 / 0.96 | 3.32 / 3.34 | |
| comparator_step.step_dependent_decisions | 0 | 0 | 0 | 0 | 0 |
| comparator_step, ties that follow the step, of 10 | 3 | 2 | 0 | 3 | |

The comparator bench's systematic offsets read 0 at every corner except 0.12 mV at ff_rc_high, below its ramp step
of 0.24 mV. The bias figures follow the switched-capacitor resistor: the tail current is lowest with the capacitors
low and highest with them high, and the ratio between the modes stays within 8.05 to 8.15. The clock generator draws
6.7 uW at 1.95 V with high capacitance, against 3 uW in the power budget.

## Integrator rows with the current OTA

These figures are from `signoff sim signoff/crossings/crossings.toml` of the step and ota_ac benches at each corner,
with the extracted OTA and CMFB and the other cells from their schematics. The OTA has its bias-tracking nulling
element with 2.4 um devices and the smaller fixed load (OTA note), and the ota_ac bench has both halves of the reset
cycle. The earlier OTA left 1.10% on C5 at ss_rc_low and 125 kHz, where its latch detector drove the output common
mode into a limit cycle after the large step.

| Figure | ff_hot_low | ss_hot | ss_rc_low | ff_rc_high | Limit |
|---|---|---|---|---|---|
| step.settle_error_pct, 1 MHz | 0.062 | 0.045 | 0.093 | 0.043 | 0.1% max |
| step.settle_error_pct, 125 kHz | 0.025 | 0.020 | 0.043 | 0.019 | 0.1% max |
| ota_ac.gain_fast_db / gain_slow_db | 81.1 / 78.9 | 81.5 / 79.5 | 81.9 / 79.2 | 82.6 / 80.2 | 70 dB min |
| ota_ac.pm_fast_deg / pm_slow_deg | 64.6 / 69.2 | 69.6 / 68.5 | 60.4 / 66.0 | 72.0 / 70.0 | 60 deg min |
| ota_ac.cm_pm_fast_deg / cm_pm_slow_deg | 58.0 / 63.3 | 61.0 / 66.7 | 57.0 / 57.4 | 62.9 / 68.5 | 45 deg min |

The reset network at ss_rc_low and 1 MHz, which crosses over at 6 MHz with the lowest bias current (200 nA) and the
low MIM capacitance, had 59.1 deg with the 2.5 um nulling devices, whose Rz was below the best value for it. The
2.4 um devices give it 60.4 deg, and the step's 0.093% at the same corner is the least margin of the table.
Narrower devices still (W = 2 um, Rz 25% higher) gave 66.4 deg there, but left 0.110% of the step at ss_cold and
0.123% at ss_rc_low (scratch copies of the ota_ac and step decks with the extracted OTA so edited).

## Reset networks with the drawn cells

These figures are from `signoff run signoff/crossings/crossings_drawn.toml -j 4 --out build/signoff/crossings_drawn`
(the second command of `make crossings`, with four jobs), with the OTA, CMFB and intcap from their extracted layouts
(capacitance only) and SR a standard 4 + 4 um transmission gate. The bias currents are the scbm's at each corner, from
the bench's own transient.

| Figure | ff_hot_low | ss_hot | ss_rc_low | ff_rc_high | Limit |
|---|---|---|---|---|---|
| ota_ac_reset.gain_fast_db / gain_slow_db | 81.1 / 78.9 | 81.5 / 79.5 | 81.9 / 79.2 | 82.6 / 80.2 | 70 dB min |
| ota_ac_reset.pm_fast_deg, reset in ph1 | 59.4, missed | 63.0 | 53.2, missed | 69.3 | 60 deg min |
| ota_ac_reset.pm_slow_deg, reset in ph1 | 63.1 | 67.4 | 59.8, missed | 70.8 | 60 deg min |
| crossover at 1 MHz, reset in ph1 | 8.01 MHz | 7.43 MHz | 5.51 MHz | 8.70 MHz | |
| ota_ac_reset.cm_pm_fast_deg / cm_pm_slow_deg | 60.0 / 65.9 | 63.9 / 70.6 | 58.0 / 60.0 | 65.7 / 71.9 | 45 deg min |
| OTA bias, 1 MHz / 125 kHz | 246 / 30.3 nA | 319 / 39.2 nA | 200 / 24.4 nA | 323 / 39.7 nA | |

The ph1 half of the reset cycle has the least margin at every corner; the ph2 half is about 0.2 deg above it. The
reset networks miss 60 deg at ss_rc_low in both modes (53.2 deg with the 1 MHz bias, 59.8 deg with the 125 kHz bias)
and at ff_hot_low with the 1 MHz bias (59.4 deg); both rows are listed. At ss_rc_low SR has about 54 kOhm at VCM, with
both devices near threshold, and in reset it sits in series between the output and the summing node, whose gate and
wiring capacitance turn it into a lag near the 5.5 MHz crossover (OTA note). At ff_hot_low SR is strong, and the
output's load sets the margin, as at ff_hot.

## Misses

**Comparator glitches at ff_rc_high (2).** Comparator K (top plates at +1 mV, floating through eight decisions) gave
d a low pulse of about 40 ns at 20.57 us. One solver step of 49 ns covered the whole fall of the drains, and over
that step the SR latch went from q = 1.95 V to 0.21 V with both set and reset at 0 V. set then rose and put q back.
The deck's own settings (`trtol=1 chgtol=1e-13 xmu=0.3`, 50 ns step limit) let the latch's node charge fall below
the truncation check, so one long step loses the stored state. The same deck with a 10 ns step limit gives 0
glitches and 0 wrong decisions at this corner. This is the failure that the L = 1 um SR latch and the 50 fF output
capacitors of the comparator note were meant to cure, and with the fast devices at 1.95 V and the capacitors high
they no longer hold it. The row stands in signoff/pending.

A deck rerun by hand must use signoff's start-up file (`set ngbehavior=hsa` among others). Without it the same
ss_rc_low step deck gave 0.094% and showed no limit cycle.

**OTA loop figures at ff_rc_high.** The ota_ac command once stopped at its earlier 12-minute limit there. With the
loop deck split into one deck a mode and a 30-minute limit, `signoff sim` gave the figures above at every corner. At
ff_rc_high it took 11 minutes, with four corners running side by side and a load of about 9 on the 8 cores.

## Run time

The run took 3950 s of CPU and 78 minutes, one bench at a time. The ota_ac command took 6.5 to 8.5 minutes a corner
and the bias transient about 130 s a corner.
