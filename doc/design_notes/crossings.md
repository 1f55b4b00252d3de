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
`signoff/halis.toml` does. The make target runs two benches at once.

## Results

All figures are from the schematics of every cell (the OTA's before its CM kick detector sink was doubled), run
`signoff run signoff/crossings/crossings.toml -j 1 --out build/signoff/crossings` (the command of `make crossings`
with one job), made before the extracted OTA and CMFB were taken into the converter. The crossings have not been
run with the extracted OTA and CMFB. Two rows are missed and are described
below, and ota_ac gave no value at ff_rc_high, where its figures come from a run by hand.

| Figure | ff_hot_low | ss_hot | ss_rc_low | ff_rc_high | Limit |
|---|---|---|---|---|---|
| bias.tail_ratio | 8.08 | 8.05 | 8.15 | 8.10 | 6.5 to 9.5 |
| bias.start_us, after a 10 us ramp | 18 | 18 | 20 | 16 | 200 us max |
| bias.start_dc_us | 11 | 14 | 12 | 13 | 20 us max |
| bias.settle_cycles | 18 | 17 | 19 | 16 | 24 max |
| bias.ripple_pct | 0.77 | 0.76 | 1.01 | 0.64 | 5% max |
| OTA tail, 1 MHz / 125 kHz (nA) | 1848 / 229 | 2564 / 319 | 1602 / 197 | 2427 / 300 | |
| clock generator and bias cell power (uW) | 3.63, 1.06 | 3.88, 1.37 | 3.16, 0.86 | 6.68, 1.67 | |
| step.settle_error_pct, 1 MHz | 0.029 | 0.038 | 0.027 | 0.0004 | 0.1% max |
| step.settle_error_pct, 125 kHz | 0.010 | 0.019 | **1.10** | 0.016 | 0.1% max |
| integrator_dc.dc_error_lsb, +0.8 VR, 1 MHz | 2.83 | 0.89 | 0.13 | 2.82 | 4 LSB13 max |
| ota_ac.gain_fast_db / gain_slow_db | 80.2 / 77.1 | 81.2 / 77.9 | 80.7 / 77.5 | 82.1 / 78.3 (by hand) | 70 dB min |
| ota_ac.pm_fast_deg / pm_slow_deg | 115.5 / 76.1 | 147.5 / 88.2 | 115.5 / 69.1 | 148.6 / 89.4 (by hand) | 60 deg min |
| ota_ac.cm_pm_fast_deg / cm_pm_slow_deg | 67.9 / 54.1 | 80.9 / 57.4 | 66.7 / 50.7 | 81.8 / 59.2 (by hand) | 45 deg min |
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

## Misses

**Step at ss_rc_low and 125 kHz (1.10%).** The OTA's output common mode runs in a limit cycle of about 1.3 us after
the large step. The step pulls cmc down from its working level of 0.532 V to 0.49 V, and at that corner the latch
detector fires (XMKN against the XMKP pull-up, node kick reaches 0.66 V). XMKA and XMKB then pull both first-stage
nodes low, the outputs rise to 1.46 V in common mode, cmc rises to 0.81 V and XMC drives the first-stage nodes to
1.62 V. The outputs then fall on their sinks alone until the detector fires again. The small-signal CM loop keeps
50.7 deg of margin at that corner (ota_ac), so the cycle is a large-signal one. Vo ends ph2 at 0.929 V against 0.9
V, with 9.9 mV left on the summing nodes. The detector is meant for the start-up state with both outputs at vss, and
at this corner, with the lowest bias current (24 nA), its threshold lies only about 40 mV below the working level of
cmc. A scratch copy of the deck with XMKP at L = 20 um (half the pull-up current) gave 0.062%, although kick still
reached 0.65 V once, so the margin stays thin. A lower threshold or a slower detector has to be checked against the
start-up states of the OTA note, and the drawn OTA's layout has to follow, so the change is not made here and the
row stands in signoff/pending. The OTA's XMKN was later doubled to 5 um for the extracted OTA (OTA note), which
moves the detector's threshold the same way as the scratch change; the crossing has not been rerun with it.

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

**No OTA loop figures at ff_rc_high.** The ota_ac command had not finished after its 12 minutes there, so the six
crossing_ota and crossing_cm rows have no value at that corner. Its bias transient ran normally (OTA bias 323 nA and
39.7 nA). The other three corners took 6.5 to 8.5 minutes each, and the machine carried a load of about 10 on its 8
cores at the time. The loop deck of that run, rerun by hand in a folder of its own with signoff's start-up file (folder
build/signoff/wt_cross_ota_ac_ff_rc_high), took 800 s of one core and gives the figures in the table, all within
their limits. The command needs more than its 12 minutes on a loaded machine, and the rows stand in signoff/pending
until a run of the make target gives them.

## Run time

The run took 3950 s of CPU and 78 minutes, one bench at a time. The ota_ac command took 6.5 to 8.5 minutes a corner
and the bias transient about 130 s a corner.
