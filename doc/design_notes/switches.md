# Switch sizing

Every switch in the integrator is sized from one on-resistance sweep, which you run with `make switches`. The testbench (benches/switches.sp) sweeps the switched level from 0.3 to 1.5 V with a 1 mV drop across each switch type, its gate driven to the rail by an inverter, and prints R_on at the levels that matter. Run it at ss_cold with the supply at the ripple trough (1.625 V) and at ff_hot (1.95 V).

## Results

From `make switches` on the schematic. On-resistance in kOhm for a 1 um wide device (L = 0.15 um). TG is a transmission gate of equal NMOS and PMOS widths; the bootstrapped NMOS has its gate one supply above its source.

| Switch | Corner | 0.4 V | 0.65 V (VRN) | 0.9 V (VCM) | 1.15 V (VRP) | 1.4 V |
|---|---|---|---|---|---|---|
| NMOS 1 um | ss_cold 1.625 V | 1.9 | 8.3 | 1900 | open | open |
| PMOS 1 um | ss_cold 1.625 V | open | 23000 | 221 | 15.1 | 6.7 |
| TG 1+1 um | ss_cold 1.625 V | 1.9 | 8.3 | 198 | 15.1 | 6.7 |
| TG 4+4 um | ss_cold 1.625 V | 0.39 | 1.3 | 67 | 3.9 | 1.5 |
| bootstrapped NMOS 1 um | ss_cold 1.625 V | 1.03 | 1.07 | 1.10 | 1.13 | 1.15 |
| NMOS 1 um | ff_hot 1.95 V | 1.0 | 1.4 | 2.8 | 30 | 8400 |
| PMOS 1 um | ff_hot 1.95 V | 10000 | 262 | 21 | 7.6 | 4.7 |
| TG 1+1 um | ff_hot 1.95 V | 1.0 | 1.4 | 2.4 | 6.1 | 4.7 |
| TG 4+4 um | ff_hot 1.95 V | 0.24 | 0.32 | 0.54 | 1.4 | 1.15 |
| bootstrapped NMOS 1 um | ff_hot 1.95 V | 0.79 | 0.80 | 0.81 | 0.81 | 0.82 |

At ss_cold a transmission gate at VCM is in weak inversion on both sides, and its resistance falls less than in proportion to width (198 kOhm at 1 um, 67 kOhm at 4 um). The rule R_on C below 25 ns for a 200 fF capacitor asks for less than 125 kOhm.

## Sizes chosen

| Switch | Type | Width (um) | R_on at ss_cold | R_on C |
|---|---|---|---|---|
| C5 input plate to VINP, VINN, VCM | TG | 4 + 4 | 67 kOhm | 13 ns |
| C5 input plate to VRP | PMOS | 6 | 2.5 kOhm | 0.5 ns |
| C5 input plate to VRN | NMOS | 2 | 4.2 kOhm | 0.8 ns |
| C5 summing plate to VCM | TG | 4 + 4 | 67 kOhm | 13 ns |
| C5 summing plate to the summing node | TG | 8 + 8 | about 33 kOhm | 7 ns |
| SR (C3 short), SI, S9, S10 | TG | 4 + 4 | 67 kOhm | 13 ns |
| S11 (C4 to the summing node) | TG | 8 + 8 | about 33 kOhm | 7 ns |
| CMFB switches (50 fF) | TG or NMOS | 0.5 | below 400 kOhm | below 20 ns |

The switches on the C5 summing plate are wide transmission gates in this first cut, not bootstrapped switches. At 33 kOhm and 200 fF they add a pole near 24 MHz to the integration loop, which crosses over near 2.2 MHz at 1 MHz, so they cost about 5 degrees of margin. A bootstrapped switch of 1 um would be 1.1 kOhm. It replaces these gates if the step testbench misses 0.1% at a corner where the gates are the cause.

SR is the one switch that the OTA sees in series inside a loop: in reset it joins the output to the summing node, whose gate and wiring capacitance then put a lag into the unity-feedback loop. With intcap extracted, its 54 kOhm at VCM at ss, 1.65 V and 0 C leaves the reset networks 53.2 deg at the ss_rc_low crossing with the 1 MHz bias, against 60 deg, and wider gates of the listed devices gain little, because their junctions load both nodes (OTA note; the rows are listed).

The VRP switch is wider than its on-resistance rule asks. At 2 um it held its input plate more weakly than the VRN switch, so the summing switch's charge split differently on the two sides and followed the decision (design note "Integrator gain error at ff_hot").

## Transmission gates at the crossing corners

The step testbench at the four crossing corners decides whether the gates on the C5 summing plate are enough. With the extracted OTA and CMFB, the charge left on C5 at the end of ph2 is 0.043 to 0.093% at 1 MHz and 0.019 to 0.043% at 125 kHz, within the 0.1% limit at every corner in both modes (the crossings note gives the table and its runs). The plan's bootstrapped switches are not built.
