# Integrator settling

The step testbench runs the integrator level with its own scbm and clockgen cells and integrates one 0.9 V differential step (VIN = 0.4 V with d low) after 29 reset cycles. The SAR level (sardac and comparator) sits on the outputs as in the converter, with the DAC idle and the comparator on the integrator inputs, and the testbench has its own references and input resistors. Each mode is a run of its own (`per` = 1u or 8u). The figure is the charge left on C5 when its summing switch opens, which is the summing-node voltage at the end of ph2 over the step. That charge is lost when C5 resamples, while the charge on the OTA's input capacitance is kept, so Vo itself is still short by about three times this figure at that moment.

## Results

With the OTA's bias-tracking nulling element of 2.4 um devices, the step bench of the CI run of 2b40c17 (OTA and CMFB extracted, the other cells from their schematics) gives:

| Corner | 1 MHz | 125 kHz | Limit |
|---|---|---|---|
| tt | 0.061% | 0.022% | 0.1% |
| ss_cold | 0.086% | 0.0062% | 0.1% |
| ff_hot | 0.046% | 0.023% | 0.1% |

With the earlier 2.5 um devices the CI run of 495a421 gave 0.057, 0.077 and 0.043% at 1 MHz.

At 1 MHz and tt the summing node decays with a time constant of about 70 ns once the step has slewed, close to the integration network's crossover of 2.5 MHz (ota_ac), and with the 2.5 um devices the same deck with a step limit of a thousandth of a period gave 0.058% (scratch copy of the deck with signoff's start-up file). The crossing corners are in the crossings note.

The tables below are from the earlier OTA, with its fixed nulling resistor. The first is from `signoff sim` of the step bench on the schematic, after the VRP switches were widened. The OTA bias is the bias cell's own current, averaged over the four cycles before the step.

| Corner | 1 MHz | 125 kHz | OTA bias, 1 MHz / 125 kHz | Limit |
|---|---|---|---|---|
| tt | 0.067% | 0.016% | 251 / 30.6 nA | 0.1% |
| ss_cold | 0.053% | 0.033% | 258 / 31.3 nA | 0.1% |
| ff_hot | 0.009% | 0.0002% | 251 / 30.9 nA | 0.1% |

With the drawn OTA, CMFB and intcap extracted (capacitance only, `layout` keys in signoff/halis.toml) and the comparator of cells/comparator.sch with its 10 um2 pair, `signoff sim` of the step bench gives:

| Corner | 1 MHz | 125 kHz | Limit |
|---|---|---|---|
| tt | 0.033% | 0.011% | 0.1% |
| ss_cold | 0.063% | 0.020% | 0.1% |
| ff_hot | 0.039% | 0.087% | 0.1% |

Before the latch detector's pull-down was widened (OTA note, drawn devices against the schematic), the extracted OTA and CMFB with the schematic intcap gave 0.103% at tt and 0.108% at ff_hot at 1 MHz, and 0.12% at ss_cold and 3.8% at ff_hot at 125 kHz. The 125 kHz case at ff_hot keeps the least margin, against 0.0002% on the schematic.

The bias cell now starts from the DC operating point well within the reset cycles in both modes, so the testbench needs no ideal bias source and no initial condition.

At 1 MHz the large step first slews and then settles with the integration network's crossover. At tt the output still overshoots at the end of ph2 (Vo 1.7 mV above 0.9 V). The earlier testbench, with ideal bias sources and unloaded outputs, gave 0.016% at tt, and the bias cell and the SAR load came in together, so this run does not tell which of the two costs the difference. The testbench's maximum step of one fiftieth of a period makes the figure conservative.
