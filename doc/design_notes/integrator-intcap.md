# Integrator capacitors and switches

The intcap cell holds C3, C4 and C5 (200 fF MIM each, per side), their switches and the gate logic. Every control input passes through the cell's own two-inverter buffer, and each switch gate is made by one NAND or NOR gate and a driver, so the early and delayed phases keep their order through equal gate depths. The OTA's inputs are wired so that outp - outn falls when sump - sumn rises, and C3 closes the loop from each output to the summing node of its own side.

## Switch timing

| Switch | Plates | Closed |
|---|---|---|
| C5 summing plate to VCM | summing | ph1 |
| C5 summing plate to its summing node | summing | ph2 and ref_en |
| C5 input plate to its own input, the other input, or VCM | input | ph1d, chosen by swap and half |
| C5 input plate to VRP (p side) or VRN (n side) | input | ph2d, ref_en and d |
| C5 input plate to VRN (p side) or VRP (n side) | input | ph2d, ref_en and db |
| SR, C3 short | both | rst or inv1 |
| SI, C4 output plate to the output | output | inv0 and ph2d |
| S9, C4 summing plate to VCM | summing | inv0, in ph1 and ph2 |
| S10, C4 output plate to VCM | output | inv0 and ph1d, inv2 and ph2d |
| S11, C4 summing plate to the opposite summing node | summing | inv2 and ph2 |

The summing-side switches open on the early phases and the input-side switches on the delayed ones, so the charge on each capacitor is fixed by a switch at a constant potential. C4 is cleared in the first phase of inv0, takes Vo in its second phase, and gives back -Vo in inv2. Its summing plate moves from VCM to the opposite summing node, which makes the inversion insensitive to the junctions on the output plate, and the crossing gives the sign.

## Functional check

A scratch testbench at tt (1 MHz, ideal bias currents, phases from the clockgen cell, VIN = 0.2 V through 9 kOhm) ran reset, three integration steps, the inversion, a swapped step, a halving step and reset again.

| Cycle | Expected Vo (V) | Simulated Vo (V) |
|---|---|---|
| reset | 0 | 0.000 |
| d low | 0.700 | 0.6999 |
| d high | 0.400 | 0.4015 |
| d high | 0.100 | 0.1008 |
| inv0, inv1, inv2 | -0.0997 (from 0.0997 at the end of inv0) | -0.0997 |
| swap, d low | 0.200 | 0.1999 |
| half, d high | -0.300 | -0.2987 |
| reset | 0 | 0.000 |

The inversion returns -Vo within 0.05% of the value held at the end of inv0. Vo moved by about 1 mV at the start of some cycles (0.1008 to 0.0997 as inv0 begins, and 1.5 mV on the step where d changes). That is the summing switch's charge, which split unequally while the VRP switch held its input plate more weakly than the VRN switch, and it set the gain error at ff_hot. The design note "Integrator gain error at ff_hot" gives the cause and the fix.
