# Comparator preamplifier and latch

The comparator has two NMOS input pairs (integrator outputs and DAC top plates) that share one pair of PMOS diode
loads with partial positive feedback. The selected pair gets the tail current, half of ib, and the idle pair is cut
off at its source and at its drains. A strobe-powered latch with PMOS inputs follows, and a NOR SR latch holds d and
db between strobes. The strobe is ph1 while sel is low and ph2 while sel is high. The input phase (ph2 while sel is
low, ph1 while it is high) is the only time the preamplifier tracks. From the latch decision until the input phase
begins, a transmission gate shorts the preamplifier outputs, so every comparison starts from balance.

## Results

Schematic, from benches/comparator.sp.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset_mv, systematic, worse of the two inputs | 0.06 | 0.05 | 0.50 |
| delay_ns, DAC input, 1 mV after -200 mV, 125 kHz bias | 24 | 59 | 14 |
| kick_mv, one top plate at 1 MOhm and 330 fF | 0.33 | 0.23 | 0.43 |
| kick_diff_mv, differential | 0.16 | 0.16 | 0.17 |
| power_uw, 1 MHz bias and strobes | 0.57 | 0.45 | 1.20 |
| int_wrong_decisions, integrator input, 1 mV after a 0.5 V swing, 125 kHz | 2 | 2 | 2 |

## Failures found and fixed

**Idle pair loaded the preamplifier.** With sel high and the integrator held at a residue, the idle pair's gate at
1.15 V kept its channel on, so about 130 fF hung on one load only. The DAC path then showed about 2 mV of offset and
a slow, one-sided recovery. Drain switches now cut the idle pair off the loads.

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

The integrator path still decides wrongly for a 1 mV input when the integrator output moves during ph2 after a
0.5 V swing at the 125 kHz bias, because the preamplifier sees the old output for the first 100 ns of the phase and
can't recover within it. The error is a few millivolts of threshold in the incremental stage, where it only widens
the residue slightly.

The random offset has not been simulated. The input pairs (8 um by 2 um) give about 1 mV of sigma, but the PMOS
loads (about 4 mV of sigma in threshold, referred nearly one to one in weak inversion) and the latch inputs (divided
by a preamplifier gain near 2) add more, so a total sigma of several millivolts is expected.

Power is 0.57 uW at tt against 0.3 uW planned. The diode and tail take 0.27 uW, and the strobe logic and latch take
the rest.
