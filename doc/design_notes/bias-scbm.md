# Switched-capacitor beta multiplier

## Design

The bias cell (cells/scbm.sch) is a weak-inversion beta multiplier whose resistor is a switched capacitor, as in the paper on a solar-powered hydrogen sensor microsystem, Section 3, Eq. (3). The diode XM1 and the 16 times wider XM2 carry equal currents through the PMOS mirror XM3 and XM4, so the source of XM2 (node vs) sits near UT ln 16. Two complementary capacitors (XCSA, XCSB) are moved between vs and vss, one in ph1 and the other in ph2, so vs sees a resistance of 1/(2 f C) and every current is proportional to the clock rate. Dummy switches on ph1b and ph2b take back the charge of the switches on vs. The 3.2 pF filter XCF holds vs between transfers.

Every branch is built from 25 nA fingers of one PMOS size (W = 2 um, L = 4 um). The core carries 100 nA a side at 1 MHz, so each branch keeps more than 10 nA at 125 kHz. The outputs are PMOS mirrors whose gates are decoupled to vdd (XCVP), and the NMOS gates are decoupled to vss (XCVN).

| port | current at 1 MHz | mirror |
|---|---|---|
| ib_ota | 250 nA | 10 fingers |
| ib_cmfb | 100 nA | 4 fingers |
| ib_cmp | 100 nA | 4 fingers |

The start-up circuit senses the core current and needs no supply edge. XMSU1, one finger of the PMOS mirror, lifts the detector node sd while the core runs. A 2 fF pump (XCSP) is emptied in ph1 and shared with sd in ph2, which drains about 3.6 nA from sd at 1 MHz. Because the pump charge is taken once a cycle, the pump current scales with the clock exactly as the core current does, so the detector threshold sits near 15% of the final current in both modes. While the core carries less than that, the pump pulls sd low, the inverter XMSIN/XMSIP drives sx high, and XMSU3 pulls current from the PMOS gate into the NMOS gate. Once the core runs, sd stays near vdd and sx near vss, so XMSU3 is off with a negative gate-source voltage. The 8 fF on sd (XCSD) keeps each pump step near 0.3 V, well above the inverter threshold. In operation the start-up circuit draws only the pump charge, about 6 nW at 1 MHz.

Note that the detector needs the clock. Without it the switched-capacitor resistor carries no current, so no bias can be expected in any case.

## Schematic

The schematic is drawn in four groups: the start-up circuit, the core with its gate decoupling, the switched-capacitor resistor below XM2, and the output mirrors, which share the gate line vp with the core. The clock phases reach the switches through labels. Because the cell has no layout, its wire loads (Cwirevs, Cwirevp and one on each output) are drawn as capacitors. `make schematic-check` matches the drawing with netgen against the device list that it replaced, read from the last commit that held it, and compares every size by device name.

## Results

The bias bench (benches/bias.sp) runs the cell with the clock generator, the integrator OTA and the CMFB. It ramps vdd in 10 us with the clock at 1 MHz, changes to 125 kHz and back, and then adds 50 mV of square ripple at half the clock. A second transient starts with the supply already up, from the DC operating point, with the clock at 1 MHz. Every figure is taken from period averages of the OTA tail current. Since the OTA is simulated from its extracted layout, whose devices carry no schematic names, the bench reads that current on a replica of the tail device (W = 16 um, L = 2 um, eight fingers) whose gate is the OTA's own bias node and whose drain is held at 0.33 V, the tail node's level at VCM. The table is from `signoff sim` of the bias bench on the schematic at each corner; the rows that sign-off judges gave the same values in the CI run of commit d6c18f8.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| tail_ratio | 6.5 to 9.5 | 7.98 | 8.01 | 7.92 |
| start_us | at most 200 | 18 | 19 | 16 |
| start_dc_us | at most 20 | 11 | 14 | 11 |
| settle_cycles | at most 24 | 17 | 17 | 17 |
| ripple_pct | at most 5 | 0.87 | 0.94 | 0.78 |
| ib_ota at 1 MHz and 125 kHz (nA) | | 250, 30.6 | 258, 31.3 | 251, 30.9 |
| ib_cmfb, ib_cmp at 1 MHz and 125 kHz (nA) | | 100, 12.2 | 103, 12.5 | 101, 12.4 |
| cell power at 1 MHz (uW) | | 1.18 | 1.11 | 1.29 |

The cell power includes the three output currents. Settling is slower after the change to 1 MHz (17 cycles) than after the change to 125 kHz (9 to 11 cycles).

Both start figures are taken on the OTA tail, so they include the OTA's own common-mode loop. After the kick the core undershoots by about 25% and recovers in about six cycles, set by the 3.2 pF filter on vs, and that recovery takes most of the start time.

## Failures met and fixed

**The current and the resistor node were too high.** The first cut used a diode of W/L = 2. It sat near the top of weak inversion at 100 nA, so vs was 100 mV instead of about 72 mV and the OTA tail carried 3.1 uA instead of 2 uA. The diode and XM2 are now four times wider at L = 1 um. vs is 87 mV at 1 MHz and 84 mV at 125 kHz, and the ratio of the two tail currents is 7.96. The switched capacitors were then trimmed to 16.4 um a side for 250 nA at ib_ota.

**A PMOS size is rejected by the models.** A pfet_01v8 of W = 4 um with nf = 2 and L of 2 um or more stops ngspice with a negative Vsat during parameter checking at tt. W = 8 um with nf = 4 (and W = 2 um with nf = 1) pass, so every PMOS mirror here uses 2 um fingers in multiples of four or more. You should check any new pfet size with a short operating-point run before you use it.

**The bias did not start with the supply already up.** The first start-up circuit relied on the supply ramp, which lifted sx through a capacitor to vdd while the leakage of an off PMOS held it there. A transient that begins from the DC operating point has no ramp, and the zero-current state of the core is a valid operating point. The outputs stayed near 10 pA after 30 us. A detector that reads only the core's own gate voltage can't tell the zero state from operation, because both sides of any ratio scale together in weak inversion. The threshold is now set by a clocked pump, and the core current is read on the PMOS side. An earlier version read it on the NMOS gate, but after a ramp the NMOS gate stayed up on its decoupling capacitor while the PMOS mirror carried less than 1 nA, so the detector released the kick too early and the start after the ramp took 34 us in a scratch run. Reading the PMOS side, the start takes 11 to 14 us from a DC operating point and 16 to 19 us after the ramp.

**The first drawing netlisted its devices in another order.** xschem writes the instances in the order of the file, so the netlist carried the list's devices in the order in which they were drawn. ngspice then numbers the nodes differently, which can move a result in its last digits. The instances are now kept in the list's order, and the netlist is the one that the list gave, line for line, except for the pin direction comments.
