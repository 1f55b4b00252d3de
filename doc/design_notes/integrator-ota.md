# Integrator OTA and CMFB

The OTA is a two-stage Miller amplifier. An NMOS pair (XM1P, XM1N, 40 um2 each at W/L near 3, body on the tail in an isolated p-well) drives PMOS loads of 50 um2, and each side's PMOS output device (XM6P, XM6N, L = 0.5 um) works against an NMOS sink mirrored from the bias diode. Each side has a 0.37 pF MIM Miller capacitor in series with a nulling element whose conductance follows the bias current. Everything mirrors the 250 nA bias current sunk into XMB: the tail XMTAIL is 8 times the diode (2 uA), each sink 10 times (3 uA).

The nulling element of each side is two NMOS devices in parallel between the first-stage node and the Miller capacitor (XMZAP and XMZBP between xp and zp, W = 2.4 um and L = 0.5 um, in triode). The gate of XMZAP sits one diode (XMDAP, W/L = 1) above xp and the gate of XMZBP one diode (XMDBP) above zp. Each diode carries 125 nA at the 1 MHz bias from a PMOS source on pb (XMSAP, XMSBP), so the devices run at a fixed multiple of the diode's current density and their conductance scales with the bias current, as gm6 does. gm6 changes 8 times between the modes, so a fixed resistor can serve only one of them. The second device, referred to zp, keeps the element conducting whichever way a large step drives zp, because a single device in weak inversion would clamp the Miller current near Ut/Rz and leave a slow tail. The four NMOS of each side sit in a p-well of their own on xp (deep n-well), which keeps their threshold low enough that the PMOS sources stay saturated at ff_hot. The shifters' 0.25 uA into each first-stage node is taken out of the fixed load, so the CM share keeps the latch detector off.

The switched-capacitor CMFB sets the control node cmc to the reference diode voltage (100 nA into XMR) plus the output common-mode error. cmc drives XMC, whose current is mirrored 1:1 into each first-stage node (XMEP, XMEN, about a third of each load). A rising output common mode raises cmc, which raises the first-stage nodes and turns the output devices down.

## Operating point, tt, 1 MHz bias

These values are from an operating-point run of the schematic in the reset network of the ota_ac testbench, with ideal 250 nA and 100 nA bias currents and signoff's start-up file (a scratch deck, not kept). The nulling element's row is from a rerun of the same kind with its 2.4 um devices, and the other rows are from the 2.5 um devices that came before, whose currents are the same.

| Quantity | Value |
|---|---|
| tail current | 1.93 uA |
| output stage current, each side | 2.61 uA |
| fixed load, CM share, each side | 0.47 uA, 0.25 uA |
| level shifters, each side | 2 x 0.125 uA |
| nulling element, Rz (1/gds of the pair) and Rz gm6 | 67 kOhm, 2.9 |
| input pair gm/ID | 20.9 /V |
| saturation voltage, output PMOS and NMOS | 74 mV, 60 mV |
| tail voltage at VCM input | 0.33 V |
| supply current of the OTA, without its bias input | 7.77 uA (14.0 uW) |

Rz gm6 stays between 2.5 and 3.1 at tt, ss_cold and ff_hot in both modes, with the nominal bias currents of each mode (the same scratch runs at each corner). Taken with an AC current between xp and zp, which includes the gates' tracking of xp and zp, Rz is about 10% lower.

## Loop figures

The ota_ac testbench first runs the scbm and clockgen cells for 40 us at 1 MHz and 224 us at 125 kHz, and measures each bias output into a diode like the one that it feeds. An AC analysis freezes the clocks, and the scbm's switched-capacitor resistor then carries no current, so the loops take the measured currents from ideal sources. Each OTA drives the comparator and the SAR DAC as in the converter. In the hold network the DAC samples the outputs (smp, ph1 and ph1d high) and the comparator selects the DAC, while in the other networks the DAC is idle. The loop is broken at the OTA outputs, and the loop gain is found from a series voltage injection and a shunt current injection there (Middlebrook's method), with the current ratio taken as -iy/(1 + iy), where iy is the current from the OTA side into the network. `tests/test_loop_gain.py` runs the deck writer's own lines on a loop of known margin. The CM loop is broken at the OTA's cmc input. The decks `benches/ota_ac_fast.sp` and `benches/ota_ac_slow.sp` are written by `tools/ota_ac_deck.py`, one a mode, and run one after the other. Each keeps only the vectors that its figures use.

Each figure is the worst of six networks: integration (C5 on the summing node, C3 in feedback), hold (C3 alone, the DAC sampling), the two halves of the reset cycle (C3 shorted, which also covers the first cycle of the inversion, with C5 floating in ph2 and sampling the input in ph1), and the two halves of the C4 inversion (inv0, C4 from the output to VCM, and inv2, C4 from VCM to the opposite summing node). ref_en is low in reset, so C5 stays off the summing node in both halves. The margin is the angle between the loop gain at the crossover and -180 deg.

These figures are from `signoff sim signoff/halis.toml ota_ac --corner` at tt, ss_cold and ff_hot, with the OTA and CMFB extracted and the intcap, SAR DAC and comparator from their schematics.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| OTA bias, 1 MHz / 125 kHz | 251 / 30.6 nA | 258 / 31.3 nA | 251 / 30.9 nA | |
| CMFB bias, 1 MHz / 125 kHz | 100 / 12.3 nA | 103 / 12.5 nA | 101 / 12.4 nA | |
| gain_fast_db | 83.0 | 82.2 | 82.5 | 70 min |
| gain_slow_db | 79.9 | 79.5 | 80.1 | 70 min |
| pm_fast_deg | 70.1 | 69.3 | 65.4 | 60 min |
| pm_slow_deg | 71.3 | 73.9 | 68.8 | 60 min |
| cm_pm_fast_deg | 60.2 | 61.3 | 58.2 | 45 min |
| cm_pm_slow_deg | 66.1 | 68.3 | 63.9 | 45 min |

The worst margin of each network over the three corners, from the same runs (every worst case is at ff_hot):

| Network | Differential, 1 MHz / 125 kHz | CM, 1 MHz / 125 kHz |
|---|---|---|
| integration | 88.8 / 87.7 deg | 66.2 / 72.0 deg |
| hold | 72.5 / 70.7 deg | 58.2 / 63.9 deg |
| reset, ph2 | 65.4 / 68.8 deg | 61.0 / 67.4 deg |
| reset, ph1 | 65.4 / 68.8 deg | 61.0 / 67.4 deg |
| inv0 | 81.2 / 79.6 deg | 60.9 / 66.9 deg |
| inv2 | 88.8 / 87.7 deg | 66.2 / 72.0 deg |

The reset networks have the least differential margin, at ff_hot with the 1 MHz bias, where the OTA runs in unity feedback and crosses over at 9.3 MHz. With intcap's schematic the two halves of the reset cycle give the same loop, because the schematic has no wiring between C5's plates and the summing node or the output. The hold network's CM loop at ff_hot and 1 MHz has the least CM margin. The testbench took about 12 minutes a corner in these runs, with the machine loaded, before the decks kept only the vectors that they use, which saves a fifth of the time.

The voltage injection alone is not accurate here. The sampling gates put the DAC's bottom plates behind tens of kOhm at ss_cold, so near the crossover the network's impedance is no larger than the OTA's output impedance, and the voltage ratio alone reads the margin high.

## Reset networks with the drawn intcap

In reset the OTA runs in unity feedback, so every capacitance from the joined output and summing node to a quiet net loads it, and intcap's wiring is such a load. SR, which shorts C3, also sits in series between the output and the summing node, with C3 across it. `signoff/integrator_drawn.toml` runs the ota_ac bench's two reset networks alone (`benches/ota_ac.py --reset`, decks `benches/ota_ac_reset_fast.sp` and `benches/ota_ac_reset_slow.sp`) with the OTA, CMFB and intcap extracted and the other cells from their schematics, and holds their gain and margins to the specification's limits as rows of its own. `signoff/crossings/crossings_drawn.toml` runs the same bench and rows at the four crossing corners, outside CI (crossings note). These figures are from `signoff run signoff/integrator_drawn.toml -j 3`:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| gain_fast_db / gain_slow_db | 83.0 / 79.9 | 82.2 / 79.5 | 82.5 / 80.1 | 70 min |
| pm_fast_deg, reset in ph2 / ph1 | 64.9 / 64.7 | 62.1 / 61.7 | 60.4 / 60.2 | 60 min |
| pm_slow_deg, reset in ph2 / ph1 | 67.3 / 67.1 | 68.6 / 68.4 | 62.7 / 62.5 | 60 min |
| crossover at 1 MHz, reset in ph1 | 8.29 MHz | 5.54 MHz | 8.16 MHz | |
| cm_pm_fast_deg / cm_pm_slow_deg | 62.5 / 69.2 | 63.4 / 72.4 | 59.6 / 65.8 | 45 min |

The ph1 half has the least margin, because C5's plates then sit on VCM and the input, and the wiring between them and the summing node or the output loads the loop directly. At ff_hot the margin is set by the output's load, 0.2 deg over the limit. With intcap extracted, the other networks, with C3 or C4 in the feedback path, have 71.9 deg or more in both modes at tt, ss_cold and ff_hot, and the CM loop 59.9 deg or more (`signoff sim` of the whole ota_ac bench at each corner, from a scratch copy of the configuration).

## Large steps at 125 kHz

At the 125 kHz bias the large step of the step testbench lifts xp and xn to within 21 to 35 mV of vdd. The level shifters' PMOS sources then run out of room, both nulling devices cut off, and the latch detector fires for 3 to 8% of a period (kick 0.44 to 0.73 V). A fixed 412 kOhm resistor in their place fires it too, so the large Rz at this bias drives it more than the cut-off does. The step still settles within its row at every corner (settle_error_pct 0.023 to 0.072% on the schematic, and the sign-off figures above and in the crossings note). With the outputs at 0.4 V and 1.4 V the shifters keep 138 mV of headroom at ff and 1 MHz, their least. These figures are from a review of this change with scratch decks of the schematic at tt, ss_cold and ff_hot, run with signoff's start-up file.

## Offset left after the charge inversion

The charge inversion cancels the OTA offset that each integration step adds, but not the offset that the reset leaves on the outputs or the part that the inversion itself adds. The ota_offset testbench (`benches/ota_offset.sp`, run with `make ota-offset`) measures what is left. It runs the integrator (ota, cmfb and intcap from their schematics, phases from the clockgen cell, 250 nA and 100 nA bias from ideal sources) with a zero input through 9 kOhm. After 8 reset cycles for the CMFB to settle, it resets once, integrates two steps with d high and then low, inverts, and integrates two swapped steps with d high and then low. Every ideal Vo after the reset is then zero, so Vo at the end of ph2 of the last step is the error, and the steps' own offsets and the C4 to C3 ratio drop out. The figure is that Vo in LSB13 at the residue (128 Vo / VR), which is also the code error it causes. The testbench takes 16 us of simulated time and about 40 s of one core.

Row ota_offset_3sigma of `signoff/offset/ota_offset.toml` holds the 3-sigma spread over 30 mismatch seeds at tt to 2 LSB13. The static error budget gives 3 LSB13 at 3 sigma to the OTA offset left by the halving and inversion steps, of which the inversion takes about two of the three offsets.

| Figure, 30 seeds at tt | Mean | Sigma | 3-sigma band |
|---|---|---|---|
| offset_lsb, Vo after the sequence | -0.11 LSB13 | 0.32 LSB13 | -1.07 to +0.84 LSB13 |
| reset_offset_mv, Vo at the end of the reset cycle | +0.16 mV | 1.14 mV | -3.24 to +3.57 mV |
| inversion_sum_mv, Vo before plus Vo after the inversion | -0.26 mV | 2.43 mV | -7.56 to +7.04 mV |

These figures are from the schematic with the OTA's bias-tracking nulling element of 2.4 um devices, run `signoff run signoff/offset/ota_offset.toml -j 2 --out build/signoff/ota_offset` (the command of `make ota-offset`). The row is met with a 3-sigma spread of 0.95 LSB13 (3.7 mV at Vo). Over the 30 seeds the final Vo follows the reset offset with a slope of 1.07 and a residual sigma of 0.27 mV, so the inversion leaves about the offset that the OTA shows in unity feedback, not the 2 that the budget assumed. The mean of -0.11 LSB13 is the charge injection of the sequence, which every seed shares. The halving step's own g Vos is not in this testbench, and adds about one more offset to the residue.

## Design failures and fixes

The OTA first settled with both outputs at vss. During reset C3 is shorted, so the input common mode equals the output common mode, and at 0 V the pair and tail are off, the first-stage nodes sit at vdd and nothing pulls them down. The CMFB can't recover from this state because it can only act through the pair's current. A latch detector (XMKN, XMKP) now compares XMC's drive against a 50 nA pull-up and turns on XMKA and XMKB, which pull both first-stage nodes down, whenever cmc falls well below its working level.

The first charge inversion gave -1.08 Vo instead of -Vo. C4's output plate was moved onto the summing node, so the junctions of SI and S10 (about 20 fF) were inverted along with C4. The inversion now keeps the output plate on driven nodes (the output, then VCM) and moves the summing plate from VCM to the opposite summing node, which is parasitic-insensitive and inverts by the crossing. The inversion is now accurate to 0.05%.

The hold network's CM loop had 39 degrees at 125 kHz, limited by the CM mirror diode XMD, whose pole moves down with the bias. A 100 fF capacitor from cmc to vss in the CMFB halves the CM loop gain, which gives 51 degrees.

The integration network crossed over near 2.2 MHz at 1 MHz and ss_cold, so the step left 0.18% on C5. The pair (L = 7.5 um, W/L near 0.7) sat in moderate inversion at 1 MHz with gm/ID near 15. At the same 40 um2 the pair is now L = 3.75 um with W/L near 3, which raises gm/ID toward weak inversion at the same tail current and leaves the gate capacitance, and so the feedback factor, unchanged. A larger nulling resistor was tried first and rejected, because at 1 MHz its zero falls near the crossover and leaves a slow doublet (150 kOhm gave 0.096%, 200 kOhm 0.11% with overshoot).

The output device was first W = 24 um, L = 1 um, and loaded the first-stage node with about 0.2 pF, which set the second pole. At L = 0.5 um and half the width it keeps its weak-inversion gm with a quarter of the gate area, at a cost of about 6 dB of gain.

The output sinks were tried at 2.7 uA to save power. The large step then slews on the falling output and overshoots (0.07% at ss_cold and 0.09% at tt, against 0.02%), so they stay at 3 uA. The CM control branch went from a 1:2 mirror to a 1:1 mirror at half the device width, which keeps the CM loop gain and saves 0.14 uA.

A fixed nulling resistor couldn't serve both modes. The loop-gain deck first took Middlebrook's current ratio with the wrong sign, which read the reset network well above 100 deg. With the sign corrected, the extracted OTA with its 115 kOhm res_high_po resistors had 27 deg in the reset network at tt and 1 MHz and 39 deg at 125 kHz. The best resistor is 2.5 to 3.5 times 1/gm6, and 115 kOhm was 5.6/gm6 at 1 MHz and 1.3/gm6 at 125 kHz. The bias-tracking nulling element replaced the resistors, and the Miller capacitors went from 0.31 to 0.37 pF for margin at ff_hot.

A single nulling device, its gate one diode above xp, clamped the Miller current near Ut/Rz during the large step, which left a slow tail (0.054% on C5 at ss_cold against 0.013% with the second device, scratch runs of the schematic). MZBP, whose gate is referred to zp, removes the clamp.

With intcap's drawn layout extracted, the reset networks first had 59.0 deg (ph1) and 59.4 deg (ph2) at ff_hot with the 1 MHz bias, and 59.8 deg at ss_cold. The wiring joined about 166 fF of capacitance to each output and summing node, which the OTA drives in unity feedback, and without that wiring the same networks had 65.0 deg. A 0.41 pF Miller capacitor gave 63.1 deg but left 0.16% of the step at ss_cold, 10% more output-stage current gave 61.8 deg but 0.091% of the step and 0.94 uW more, and 2.3 um nulling devices gave 60.3 deg but 0.090% of the step (scratch copies of the reset and step decks with the extracted netlists so edited). intcap's wiring on those nodes was cut to about 151 fF (intcap note), and the nulling devices went from 2.5 to 2.4 um, which raises Rz by 4%. The reset networks now have 60.2 deg at ff_hot, and the step leaves 0.086% on C5 at ss_cold, against 0.077% before (`signoff sim` of step). 2.35 um devices gave 0.120% of the step at ss_cold in a scratch run, against 0.090% with 2.3 um, so the step's figure does not follow Rz smoothly there and 2.4 um was kept.

At the ss_rc_low crossing (ss, 1.65 V, 0 C, resistors and capacitors low) the reset networks with intcap extracted have 53.2 deg with the 1 MHz bias and 59.8 deg with the 125 kHz bias, and at ff_hot_low 59.4 deg with the 1 MHz bias (crossings note), so both rows are listed. SR is a standard 4 + 4 um transmission gate, which at VCM, 1.65 V, ss and 0 C has 54 kOhm with both devices near threshold. With the summing node's gate and wiring capacitance it forms a lag near the 5.5 MHz crossover, where C3 across it does not yet bypass it. Scratch copies of the reset deck at ss_rc_low with the extracted netlists so edited gave 63.2 deg with SR replaced by 1 Ohm, 58.1 deg without the summing nodes' wiring and 54.9 deg without the outputs', so SR's resistance is the cause and the wiring makes it count. Within the specification's devices, wider gates gave 55.4 deg at 8 + 8 um and 56.3 deg at 12 + 12 um, because their junctions load both nodes; output sinks 20% wider (about 1.2 uA more at the 1 MHz bias) gave 58.4 deg, 2.2 um nulling devices 55.9 deg and a 10% larger Miller capacitor 56.1 deg. None reaches 60 deg, so SR stays the 4 + 4 um gate.

With the bodies of the nulling element on vss, the body effect raised the diodes' gate voltage, so the PMOS sources left saturation at ff_hot and the DC gain fell to 64 to 67 dB (scratch runs of the schematic). Each side's four NMOS now sit in a p-well on xp.

The level shifters' 0.25 uA first came on top of the fixed load, so the CM share of the extracted OTA fell to 57 nA at tt and 1 MHz. The latch detector then turned on (kick at 0.56 V) and the CM loop had 3 deg. The fixed load went from W = 8 to 5 um, which gives 137 nA and kick at 0.02 V (scratch operating-point runs of the reset network with the extracted OTA).

## Drawn devices against the schematic

The extracted OTA first lost the 125 kHz CM loop at ss_cold (cm_pm_slow 7.1 deg against 55.7 deg on the schematic, `signoff sim` of ota_ac with the extracted OTA and CMFB and the schematic intcap). The slow CM loop gain had risen by 18 dB at 1 kHz and crossed over with almost -180 deg of phase. Removing every wiring capacitor from the extracted OTA left the margin at 13 deg, and the extracted CMFB alone in the schematic converter kept 55 deg (scratch decks of the hold network at ss_cold, bias currents from the ota_ac run). The cause was therefore in the devices, not the wiring.

The latch detector was half on. At 125 kHz and ss_cold the operating point gave kick at 0.46 V against 0.02 V on the schematic, because XMC carried 40.6 nA against the 39.4 nA of the pull-up XMKP. The kick node has no other load, so XMKA and XMKB added a high-gain path with a low pole to the CM loop. XMC carries less in the layout because the drawn devices conduct differently from the schematic's single instances. The loads, drawn as two 4 um fingers a side, give 85 nA where the single 8 um device of the schematic gives 65 nA, so the CM share falls. The 2 um fingers of the tail and the output sinks give 1.96 uA and 2.68 uA at 1 MHz and ss_cold, against 2.34 uA and 3.19 uA from the schematic's multi-finger instances. The narrow pull-up (W = 0.42 um) also carries 40 nA at 125 kHz, far more than an eighth of the CM control current. XMKN is now 5 um wide, twice XMC, so kick stays at 0.02 V while XMC carries half the pull-up's current or more. The scratch deck then gave 53 deg for the hold network.

The loop figures above are from the extracted OTA and CMFB.

## Start-up

The converter bench once started with both outputs at vdd, both summing nodes at vdd and cmc near 0.3 V, and stayed there. The cause was the bias, not the OTA. The scbm cell had not started, so ib_ota sat at 0.17 V and the output sinks carried no current. With the bias running, the integrator needs no initial condition. At the DC operating point cmc has no DC path and rests near 0 V, the CM share is off and both outputs sit at vdd. The CMFB then raises cmc by about 0.1 V a cycle (its switched capacitor is reset to VCM and the reference level in every ph1), and the outputs reach VCM within 6 cycles. A scratch run with ideal bias sources and the clockgen cell recovered within 8 cycles at tt from each of these states: the operating point, all nodes at vss, outputs at vss with cmc at vdd, outputs split to the rails, outputs at VCM with cmc at 1.2 V, and all nodes at vdd. The latch detector covers the low state, and the high state needs none because the pair conducts there and the CM share can always lift the first-stage nodes. The step testbench carries no .ic. At the crossing corner ss_rc_low (ss, 1.65 V, 0 C, resistors and capacitors low) the step leaves 0.093% on C5 at 1 MHz and 0.043% at 125 kHz (`signoff sim` of step in the crossings configuration).


## Schematic and layout

The OTA is drawn by hand in `cells/ota.sch`, with the input pair, loads and output stages mirrored about the tail and each device's sizing reason beside it. The wire loads of the device list it replaced are gone, because the extracted layout carries its own. `make schematic-check` leaves the OTA out, because the drawing has changed since its device list was retired.

`layout/ota.tcl` draws the cell in Magic from the PDK's device generators, and `make layout` writes `build/gds/ota.gds`. The NMOS devices sit in one row on the vss rail and the PMOS devices in one row under the vdd rail, each row abutted so that the guard rings merge. The input pair is one ten-finger device in an isolated p-well (deep n-well with an n-well ring on vdd), laid out as dummy, A A B B B B A A, dummy, so each half has its centroid on the axis. The loads are one four-finger device, A B B A, with a tied-off dummy on each side. The Miller capacitors sit above the vdd rail, mirrored like the rest of the cell. Between them the nulling element's PMOS sources sit in two rows on the vdd rail, A and B sources of both sides in each row, and above them each side's four NMOS sit in their own p-well, the two p-wells split by an n-well divider on the axis over one deep n-well. Each p-well is tied to its xp or xn column through the top guard.

| Figure | Value | Source |
|---|---|---|
| cell area | 4838 um2 | `signoff run signoff/ota.toml` |
| open-loop DC gain, outputs held at VCM by a behavioural loop, 250 nA bias | 83.0 dB tt, 82.2 dB ss_cold, 82.5 dB ff_hot | extracted layout, same run |
| extracted wiring capacitance | 549 fF | extracted layout, same run |

The run is clean in Magic's rules and in the PDK's KLayout deck, and netgen matches the 44 extracted devices to the schematic. XMKN is drawn 5 um tall, and its gate contact reaches the cmc track over a short metal2 riser.

## Layout failures and fixes

Abutted devices first gave 600 contact spacing errors. Each device's guard ring carries its own row of contacts, and two rings sharing an edge put two rows on top of each other. Every device in a row now drops the contacts of its right guard side (the PDK generator's `grc` and `viagr` set to 0) except the rightmost, and the top or bottom guard sides carry no metal contacts, because those met the neighbour's side contacts at the corners.

The top-plate leads of the bias capacitors first ran on metal3 up to 0.5 um from the plates. MIM capacitors need 1.34 um to unrelated metal3 and their bottom plates 1.2 um, so the ib and pb columns now stop 1.4 um short of the plates and climb to metal4 there.

Metal1 slivers at the shared guard corners failed the width and hole-area rules until the vss and vdd rails were widened to cover the guard sides next to them.

## CMFB layout

`layout/cmfb.tcl` draws the CMFB in the same style, and `make layout` writes `build/gds/cmfb.gds`. The switches and capacitors are mirrored about x = 0. The NMOS row holds MOPN, MAPN, MBP and MCP on the left and their matched partners in mirror order on the right, and the PMOS halves of the transmission gates sit over their NMOS halves. CSP and CHP mirror CSN and CHN in the capacitor row, with CL on the axis. The phase buffers and the reference diode MR are placed at the left end of the rows, 4.8 um from the switches, and CR at the left end of the capacitor row.

From the bottom, the cell contains the NMOS source and drain tracks on metal3, the NMOS row on the vss rail, the gate tracks on metal2, the PMOS row under the vdd rail, the PMOS source and drain tracks on metal3 and the capacitor row. Every strip reaches its own track on a metal2 stub. Metal4 columns join the two track bands to each other and to the capacitor plates, and each buffer output climbs a metal4 column from its NMOS drain through its gate track to its PMOS drain. The gate tracks and the ib track run as far past the right half as past the left, so that both halves see the same crossings. The bottom plates of CR and CL reach vss over a metal4 line above the capacitor row.

| Port | Layer | Port | Layer |
|---|---|---|---|
| vdd, vss | metal1 rails | ib | metal3, NMOS track band |
| outp, outn, vcm, cmc | metal3, NMOS track band | ph1, ph1b, ph2, ph2b | metal2, gate tracks at the left edge |

The cmfb_cm testbench closes the CM loop around a behavioural load. Each output sinks 100 nA times tanh(14 (v(cmc) - v(ib))), which is 1.4 uS at balance, into 1 pF, so the loop settles with cmc at the reference diode voltage and the error that remains belongs to the CMFB (charge injection, clock coupling and plate parasitics). A 5 MOhm resistor and 100 nA hold about 0.4 V across the outputs. The phases are ideal 1 MHz pulses with 2 ns edges and 100 ns of non-overlap. The outputs start 0.3 V above VCM with cmc at 0.2 V, and the figure is the mean output common mode less VCM over the 40th cycle. The loop settles within 20 cycles. The limit of 20 mV is 4% of the 0.5 V single-ended swing from VCM to either end of the 0.4 V to 1.4 V output range. Note that the testbench leaves out the OTA's own CM offset (XMC against MR), which only the step and ota_ac testbenches see.

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| cmfb_cm.cm_error_mv | 3.00 | 1.71 | 3.96 | extracted layout, `signoff run signoff/cmfb.toml` |
| cmfb_cm.cm_error_mv | 2.80 | 1.65 | 3.79 | schematic, `signoff sim signoff/cmfb.toml cmfb_cm --schematic` at each corner |
| cell area | 2649 um2 | | | extracted layout, same run |
| extracted wiring capacitance | 127 fF | | | extracted layout, same run |

The run is clean in Magic's rules and in the PDK's KLayout deck, and netgen matches the 27 extracted devices and 11 ports to the schematic. CHP and CHN are mirrored but about 50 um apart, so a gradient across the capacitor row shows up as a CM offset. A common-centroid quad of the four 50 fF capacitors would remove that, at the cost of longer plate leads.

The transmission gates in `cells/cmfb.sch` were spread apart, and their comments moved clear of the symbols, without changing the netlist (`make schematic-check` matches).

## CMFB layout failures and fixes

The first placement put the phase buffers next to the switches, so the metal4 columns of s2 and s2b ran beside those of ap and bp in the left half only. Extraction gave ap 0.87 fF to s2 and bp 0.74 fF to s2b, against 0.04 fF and 0.01 fF in the right half, and the extracted CM error was 14 mV above the schematic's with the earlier testbench load. The buffers now sit 4.8 um further left, the CHP and CHN columns outside them, and the tracks are extended symmetrically. The largest remaining difference between the halves is ap to s2b (0.26 fF against 0.06 fF), and the extracted error is within 0.2 mV of the schematic's.

The testbench first closed the loop around NMOS sinks at the reference diode's density, fed from a PMOS mirror. That load needed cmc 24 mV above the diode voltage, because its drains sat at 0.9 V and the diode at 0.56 V, and the CMFB carries such an offset straight to the outputs. The figure was then 27 mV on the schematic and measured the load rather than the CMFB. The behavioural load above replaced it.

The PMOS halves of the transmission gates were first drawn 1 um wide like the buffers, and netgen refused them against the 0.5 um of the schematic. At 0.5 um their guard rings stop short of the vdd rail, so a metal1 step now joins each pair to the rail.

The gate-to-drain tie of MR first left 0.05 um between the tie and the gate contact, which gave seven metal1 spacing errors. The tie now overlaps the gate contact.
