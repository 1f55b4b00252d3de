# Integrator OTA and CMFB

The OTA is a two-stage Miller amplifier. An NMOS pair (XM1P, XM1N, 40 um2 each, body on the tail in an isolated p-well) drives PMOS loads of 80 um2, and each side's PMOS output device (XM6P, XM6N) works against an NMOS sink mirrored from the bias diode. Each side has a 0.3 pF MIM Miller capacitor with a 100 kOhm res_high_po nulling resistor. Everything mirrors the 250 nA bias current sunk into XMB: the tail XMTAIL is 8 times the diode (2 uA), each sink 10 times (3 uA).

The switched-capacitor CMFB sets the control node cmc to the reference diode voltage (100 nA into XMR) plus the output common-mode error. cmc drives XMC, whose 0.5 uA is mirrored into the first-stage nodes (XMEP, XMEN, a quarter of each load). A rising output common mode raises cmc, which raises the first-stage nodes and turns the output devices down.

## Operating point, tt, 1 MHz bias

| Quantity | Value |
|---|---|
| tail current | 2.16 uA |
| output stage current, each side | 2.95 uA |
| fixed load, CM share, each side | 0.70 uA, 0.38 uA |
| input pair gm/ID | 15.2 /V |
| saturation voltage, output PMOS and NMOS | 78 mV, 63 mV |
| tail voltage at VCM input | 0.26 V |
| supply current, OTA and CMFB | about 9.2 uA (16.6 uW) |

## Loop figures

The ota_ac testbench gives these figures, each the worst of the integration, hold and reset networks. The testbench uses nominal bias currents (250 nA and 100 nA, one eighth at 125 kHz) from ideal sources.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| gain_fast_db | 88.3 | 87.2 | 88.6 | 70 min |
| gain_slow_db | 84.5 | 84.0 | 84.9 | 70 min |
| pm_fast_deg | 105.0 | 113.5 | 98.5 | 60 min |
| pm_slow_deg | 60.5 | 61.3 | 57.0 | 60 min |
| cm_pm_fast_deg | 68.4 | 73.4 | 62.3 | 45 min |
| cm_pm_slow_deg | 50.7 | 52.5 | 49.8 | 45 min |

The worst slow-mode margin is always the reset network, where the OTA runs at unity feedback and crosses over near 1 MHz. It misses 60 degrees at ff_hot.

## Design failures and fixes

The OTA first settled with both outputs at vss. During reset C3 is shorted, so the input common mode equals the output common mode, and at 0 V the pair and tail are off, the first-stage nodes sit at vdd and nothing pulls them down. The CMFB can't recover from this state because it can only act through the pair's current. A latch detector (XMKN, XMKP) now compares XMC's drive against a 50 nA pull-up and turns on XMKA and XMKB, which pull both first-stage nodes down, whenever cmc falls well below its working level.

The first charge inversion gave -1.08 Vo instead of -Vo. C4's output plate was moved onto the summing node, so the junctions of SI and S10 (about 20 fF) were inverted along with C4. The inversion now keeps the output plate on driven nodes (the output, then VCM) and moves the summing plate from VCM to the opposite summing node, which is parasitic-insensitive and inverts by the crossing. The inversion is now accurate to 0.05%.

With a 22 kOhm nulling resistor the reset network at 125 kHz had 47 degrees of margin. The output devices are in weak inversion, so 1/gm of XM6P grows eight times at 125 kHz and the zero moved into the right half plane near the crossover. The resistor is 100 kOhm, near 1/gm at 125 kHz, which leaves a left-half-plane zero at 1 MHz.

The hold network's CM loop had 39 degrees at 125 kHz, limited by the CM mirror diode XMD, whose pole moves down with the bias. A 100 fF capacitor from cmc to vss in the CMFB halves the CM loop gain, which gives 51 degrees.
