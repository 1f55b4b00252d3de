# Integrator settling

The step testbench runs the OTA, CMFB and intcap with phases from the clockgen cell and integrates one 0.9 V differential step (VIN = 0.4 V with d low) after 29 reset cycles, in each mode. The figure is the charge left on C5 when its summing switch opens, which is the summing-node voltage at the end of ph2 over the step. That charge is lost when C5 resamples, while the charge on the OTA's input capacitance is kept, so Vo itself is still short by about three times this figure at that moment.

| Corner | 1 MHz | 125 kHz | Limit |
|---|---|---|---|
| tt | 0.097% | 0.007% | 0.1% |
| ss_cold | 0.18% | 0.007% | 0.1% |

The 1 MHz mode misses at ss_cold. At 125 kHz the pair sits deeper in weak inversion, so its gm per current is higher and the loop is relatively faster. At 1 MHz the loop crosses over near 2.2 MHz in the integration network, below the 3.3 MHz that the settling budget asks for, because the input pair's 0.21 pF gate capacitance lowers the feedback factor to about 0.33. The 100 kOhm nulling resistor also puts a left-half-plane zero near 6 MHz, which leaves a slow pole-zero doublet.

## Bias in the testbench

The testbench uses nominal bias currents from ideal sources (250 nA and 100 nA, one eighth at 125 kHz). With the scbm cell in the testbench, its outputs had not started after 30 us at tt (the OTA bias node stayed at 0.19 V), and the OTA then rests with both outputs at vss. The scbm replaces the ideal sources once it starts within the reset cycles of this testbench.
