# Integrator OTA and CMFB

The OTA is a two-stage Miller amplifier. An NMOS pair (XM1P, XM1N, 40 um2 each at W/L near 3, body on the tail in an isolated p-well) drives PMOS loads of 80 um2, and each side's PMOS output device (XM6P, XM6N, L = 0.5 um) works against an NMOS sink mirrored from the bias diode. Each side has a 0.3 pF MIM Miller capacitor with a 115 kOhm res_high_po nulling resistor. Everything mirrors the 250 nA bias current sunk into XMB: the tail XMTAIL is 8 times the diode (2 uA), each sink 10 times (3 uA).

The switched-capacitor CMFB sets the control node cmc to the reference diode voltage (100 nA into XMR) plus the output common-mode error. cmc drives XMC, whose current is mirrored 1:1 into each first-stage node (XMEP, XMEN, about a third of each load). A rising output common mode raises cmc, which raises the first-stage nodes and turns the output devices down.

## Operating point, tt, 1 MHz bias

These values are from an operating-point run of the schematic with ideal bias currents (a scratch deck, not kept), before the nulling resistors were matched.

| Quantity | Value |
|---|---|
| tail current | 2.19 uA |
| output stage current, each side | 2.95 uA |
| fixed load, CM share, each side | 0.70 uA, 0.40 uA |
| input pair gm/ID | 20.9 /V |
| saturation voltage, output PMOS and NMOS | 76 mV, 63 mV |
| tail voltage at VCM input | 0.33 V |
| supply current, OTA, CMFB and intcap logic, without the bias inputs | 9.10 uA (16.4 uW) |

## Loop figures

The ota_ac testbench first runs the scbm and clockgen cells for 40 us at 1 MHz and 224 us at 125 kHz, and measures each bias output into a diode like the one that it feeds. An AC analysis freezes the clocks, and the scbm's switched-capacitor resistor then carries no current, so the loops take the measured currents from ideal sources. Each OTA drives the comparator and the SAR DAC as in the converter. In the hold network the DAC samples the outputs (smp, ph1 and ph1d high) and the comparator selects the DAC, while in the other networks the DAC is idle. The loop is broken at the OTA outputs, and the loop gain is found from a series voltage injection and a shunt current injection there (Middlebrook's method). Each figure is the worst of the integration, hold and reset networks, and the margin is the angle between the loop gain at the crossover and -180 deg.

The figures are from `signoff sim` of each corner on the schematic, after the VRP switches were widened.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| OTA bias, 1 MHz / 125 kHz | 251 / 30.6 nA | 258 / 31.3 nA | 251 / 30.9 nA | |
| CMFB bias, 1 MHz / 125 kHz | 100 / 12.3 nA | 103 / 12.5 nA | 101 / 12.4 nA | |
| gain_fast_db | 81.7 | 81.0 | 81.6 | 70 min |
| gain_slow_db | 77.9 | 77.8 | 78.0 | 70 min |
| pm_fast_deg | 126.8 | 126.7 | 115.5 | 60 min |
| pm_slow_deg | 79.8 | 81.5 | 75.8 | 60 min |
| cm_pm_fast_deg | 73.4 | 82.0 | 67.8 | 45 min |
| cm_pm_slow_deg | 54.0 | 55.5 | 54.6 | 45 min |

The smallest margins are the 125 kHz ones: the reset network's differential loop at ff_hot (75.8 deg, 15.8 deg above the limit), where the OTA runs at unity feedback and crosses over near 0.9 MHz, and the hold network's CM loop (54.0 deg at tt, 9.0 deg above the limit). Extraction adds capacitance to the first-stage nodes and the outputs, so these two are the ones to watch.

The voltage injection alone is not accurate here. The sampling gates put the DAC's bottom plates behind tens of kOhm at ss_cold, so near the crossover the network's impedance is no larger than the OTA's output impedance. The hold network at ss_cold then read a crossover at 27 MHz and a margin of -158 deg, because the ratio rose above 0 dB again above 40 MHz. The two injections together give a crossover at 10.6 MHz, where the phase leads by 53 deg, which is 127 deg from -180 deg. Elsewhere the voltage injection read the crossovers high and the margins low (the reset network at 125 kHz: 67.1 deg at tt and 62.8 deg at ff_hot with the voltage alone), so the figures of the earlier testbench were conservative.

## Design failures and fixes

The OTA first settled with both outputs at vss. During reset C3 is shorted, so the input common mode equals the output common mode, and at 0 V the pair and tail are off, the first-stage nodes sit at vdd and nothing pulls them down. The CMFB can't recover from this state because it can only act through the pair's current. A latch detector (XMKN, XMKP) now compares XMC's drive against a 50 nA pull-up and turns on XMKA and XMKB, which pull both first-stage nodes down, whenever cmc falls well below its working level.

The first charge inversion gave -1.08 Vo instead of -Vo. C4's output plate was moved onto the summing node, so the junctions of SI and S10 (about 20 fF) were inverted along with C4. The inversion now keeps the output plate on driven nodes (the output, then VCM) and moves the summing plate from VCM to the opposite summing node, which is parasitic-insensitive and inverts by the crossing. The inversion is now accurate to 0.05%.

With a 22 kOhm nulling resistor the reset network at 125 kHz had 47 degrees of margin. The output devices are in weak inversion, so 1/gm of XM6P grows eight times at 125 kHz and the zero moved into the right half plane near the crossover. The resistor is 100 kOhm, near 1/gm at 125 kHz, which leaves a left-half-plane zero at 1 MHz.

The hold network's CM loop had 39 degrees at 125 kHz, limited by the CM mirror diode XMD, whose pole moves down with the bias. A 100 fF capacitor from cmc to vss in the CMFB halves the CM loop gain, which gives 51 degrees.

The integration network crossed over near 2.2 MHz at 1 MHz and ss_cold, so the step left 0.18% on C5. The pair (L = 7.5 um, W/L near 0.7) sat in moderate inversion at 1 MHz with gm/ID near 15. At the same 40 um2 the pair is now L = 3.75 um with W/L near 3, which raises gm/ID toward weak inversion at the same tail current and leaves the gate capacitance, and so the feedback factor, unchanged. A larger nulling resistor was tried first and rejected, because at 1 MHz its zero falls near the crossover and leaves a slow doublet (150 kOhm gave 0.096%, 200 kOhm 0.11% with overshoot).

The reset network at 125 kHz and ff_hot had 57 degrees. The output device (W = 24 um, L = 1 um) loaded the first-stage node with about 0.2 pF, which set the second pole. At L = 0.5 um and half the width it keeps its weak-inversion gm with a quarter of the gate area, and the nulling resistor went from 100 to 115 kOhm. This gives 61.9 degrees at ff_hot and costs about 6 dB of gain.

The output sinks were tried at 2.7 uA to save power. The large step then slews on the falling output and overshoots (0.07% at ss_cold and 0.09% at tt, against 0.02%), so they stay at 3 uA. The CM control branch went from a 1:2 mirror to a 1:1 mirror at half the device width, which keeps the CM loop gain and saves 0.14 uA.

When the nulling resistor went to 115 kOhm, only XRZP was lengthened, so XRZN stayed at 100 kOhm and the two halves had different zeros. A read of the device list found it. Both are now L = 124 um. With the halves matched, the 125 kHz margin at ff_hot is 63.0 degrees (was 61.9), and settle_error_pct at ss_cold is 0.064% (was 0.077%), from `signoff sim` of ota_ac and step.

## Start-up

The converter bench once started with both outputs at vdd, both summing nodes at vdd and cmc near 0.3 V, and stayed there. The cause was the bias, not the OTA. The scbm cell had not started, so ib_ota sat at 0.17 V and the output sinks carried no current. With the bias running, the integrator needs no initial condition. At the DC operating point cmc has no DC path and rests near 0 V, the CM share is off and both outputs sit at vdd. The CMFB then raises cmc by about 0.1 V a cycle (its switched capacitor is reset to VCM and the reference level in every ph1), and the outputs reach VCM within 6 cycles. A scratch run with ideal bias sources and the clockgen cell recovered within 8 cycles at tt from each of these states: the operating point, all nodes at vss, outputs at vss with cmc at vdd, outputs split to the rails, outputs at VCM with cmc at 1.2 V, and all nodes at vdd. The latch detector covers the low state, and the high state needs none because the pair conducts there and the CM share can always lift the first-stage nodes. The step testbench carries no .ic.

