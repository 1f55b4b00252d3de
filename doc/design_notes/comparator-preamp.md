# Comparator preamplifier and latches

The comparator has one latch for each input, and both latches set and reset one NOR SR latch, which holds d and db
between strobes. The strobe is ph1 while sel is low and ph2 while sel is high, and only the selected latch receives it.

The integrator outputs go straight to a dynamic latch of the StrongARM type with an NMOS input pair (4 um by 0.5 um).
It draws current only during the strobe and precharges every internal node to vdd while the strobe is low, so each
decision depends only on the input at ph1 rising. Its offset (a few millivolts of sigma) is harmless in the
incremental loop.

The SAR top plates go to a static preamplifier, an NMOS pair with PMOS diode loads and partial positive feedback, whose
tail carries half of ib in every cycle so the loads stay biased through the incremental stage. A strobe-powered latch
with PMOS inputs follows. The preamplifier tracks during ph1 of a SAR cycle. From the latch decision until that phase
begins, a transmission gate shorts the preamplifier outputs, so every comparison starts from balance.

## Results

Schematic, from benches/comparator.sp.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset_mv, systematic, worse of the two inputs | 0.00 | 0.25 | 0.75 |
| delay_ns, DAC input, 1 mV after -200 mV, 125 kHz bias | 25 | 61 | 14 |
| kick_mv, one top plate at 1 MOhm and 330 fF | 0.34 | 0.25 | 0.45 |
| kick_diff_mv, differential | 0.15 | 0.16 | 0.15 |
| power_int_uw, 1 MHz bias, sel low | 0.49 | 0.40 | 1.19 |
| power_dac_uw, 1 MHz bias, sel high | 0.58 | 0.43 | 1.46 |
| int_wrong_decisions, integrator input, 28 strobes | 0 | 0 | 0 |

The integrator figure counts two 1 mV inputs after a 0.5 V swing at the 125 kHz bias, 16 strobes at the 1 MHz bias and
10 at the 125 kHz bias. In the last two, the input ramps to each new value during ph2 and holds through the 20 ns gap,
with values from -1.6 V to +1.6 V, steps up to 1.6 V and inputs down to 5 mV after large ones of either sign.

## Failures found and fixed

**Integrator decisions kept the last input.** The integrator pair used to share the preamplifier and tracked only
during ph2. A ramping integrator output left the preamplifier outputs on the old side, because at 25 nA a side their
time constant is about a microsecond, and the cross-coupled loads slow the recovery further. Inputs after one of the
other sign were decided wrongly in 6 of 26 moving-input strobes, at both bias rates, up to +106 mV after -1.6 V at the
125 kHz bias. The integrator
path now has its own dynamic latch with no static stage, and the preamplifier serves the DAC alone.

**Latch decisions in coarse time steps.** At ngspice's default truncation tolerance (trtol = 7), a latch that
regenerates within one 2 ns step can settle on either state. Inputs of 5 mV were then decided wrongly on a good
circuit, and the same happens with the 10 ns step of a whole-converter run. The comparator bench sets trtol = 1,
which gives the same decisions as a 0.1 ns step.

**Idle pair loaded the preamplifier.** With sel high and the integrator held at a residue, the idle pair's gate at
1.15 V kept its channel on, so about 130 fF hung on one load only. The DAC path then showed about 2 mV of offset and
a slow, one-sided recovery. Drain switches cut the idle pair off the loads, until the integrator pair left the
preamplifier altogether.

**Latch inputs starved.** The latch PMOS sees the same source-gate voltage as the load diodes, so its current is the
load current scaled by the W/L ratio. At 150 times the load it carried about 0.2 uA at tt and the decision took
400 ns. The inputs are now 500 times the load (W = 8 um, L = 0.3 um), which gives 24 ns at tt and 59 ns at ss_cold
with the 125 kHz bias.

**Preamplifier memory.** At 6 nA a side the preamplifier outputs carry about 100 fF, so their time constant is 1 to
2 us. After a large opposite input the outputs kept the old sign through the whole next phase. With a cross-coupled
load at two thirds of the diode, the stage was bistable at ss_cold and did not recover at all. The cross-coupled
load is now half of the diode, and the outputs are equalized from the decision until the input phase begins.

**Model bin.** pfet_01v8 at W = 0.42 um and L = 20 um stops ngspice at ss with a negative Pclm. The cross-coupled
loads use L = 16 um.

## Open items

The random offset has not been simulated. The DAC input pair (8 um by 2 um) gives about 1 mV of sigma, but the PMOS
loads (about 4 mV of sigma in threshold, referred nearly one to one in weak inversion) and the latch inputs (divided
by a preamplifier gain near 2) add more, so a total sigma of several millivolts is expected on the SAR path.

Kickback of the integrator latch onto the integrator outputs has not been measured with the real OTA load.

Power at tt is 0.58 uW with sel high and 0.49 uW with sel low, against 0.3 uW planned. The bias diode and the
preamplifier tail take 0.27 uW in every cycle, and the strobe logic and latches take the rest. At ff_hot the figure
rises to 1.5 uW.
