# Integrator settling

The step testbench runs the OTA, CMFB and intcap with phases from the clockgen cell and integrates one 0.9 V differential step (VIN = 0.4 V with d low) after 29 reset cycles, in each mode. The figure is the charge left on C5 when its summing switch opens, which is the summing-node voltage at the end of ph2 over the step. That charge is lost when C5 resamples, while the charge on the OTA's input capacitance is kept, so Vo itself is still short by about three times this figure at that moment.

The figures are from the schematic. The 1 MHz column is from the CI run of commit d6c18f8 (the worst of both modes, which is the 1 MHz figure); the 125 kHz column is from `signoff sim` runs of the step bench before the OTA's nulling resistors were matched.

| Corner | 1 MHz | 125 kHz | Limit |
|---|---|---|---|
| tt | 0.016% | 0.013% | 0.1% |
| ss_cold | 0.064% | 0.014% | 0.1% |

At 1 MHz the large step first slews for about 150 ns and then settles with the integration network's crossover, which is now near 3.2 MHz at tt. The testbench's 20 ns maximum step makes the figure conservative. A 1 MHz run alone with a 2 ns maximum step and a tighter relative tolerance gives 0.018% at ss_cold.

## Bias in the testbench

The testbench uses nominal bias currents from ideal sources (250 nA and 100 nA, one eighth at 125 kHz). With the scbm cell in the testbench its outputs do not start from the DC operating point (the OTA bias node stays near 0.18 V), so the OTA has no bias. The scbm replaces the ideal sources once it starts within the reset cycles of this testbench. The testbench starts from the DC operating point without an initial condition, and the CMFB brings the outputs to VCM within the 29 reset cycles.
