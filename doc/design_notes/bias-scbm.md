# Switched-capacitor beta multiplier

## Design

The bias cell (cells/src/scbm.cir) is a weak-inversion beta multiplier whose resistor is a switched capacitor, as in the paper on a solar-powered hydrogen sensor microsystem, Section 3, Eq. (3). The diode XM1 and the 16 times wider XM2 carry equal currents through the PMOS mirror XM3 and XM4, so the source of XM2 (node vs) sits near UT ln 16. Two complementary capacitors (XCSA, XCSB) are moved between vs and vss, one in ph1 and the other in ph2, so vs sees a resistance of 1/(2 f C) and every current is proportional to the clock rate. Dummy switches on ph1b and ph2b take back the charge of the switches on vs. The 3.2 pF filter XCF holds vs between transfers.

Every branch is built from 25 nA fingers of one PMOS size (W = 2 um, L = 4 um). The core carries 100 nA a side at 1 MHz, so each branch keeps more than 10 nA at 125 kHz. The outputs are PMOS mirrors whose gates are decoupled to vdd (XCVP), and the NMOS gates are decoupled to vss (XCVN).

| port | current at 1 MHz | mirror |
|---|---|---|
| ib_ota | 250 nA | 10 fingers |
| ib_cmfb | 100 nA | 4 fingers |
| ib_cmp | 100 nA | 4 fingers |

The start-up node sx is lifted by the supply ramp through XCSU and held high by the leakage of XMSU1 while the core is idle. While sx is high, XMSU3 pulls current from the PMOS gate into the NMOS gate. Once the core runs, XMSU2 (half a diode) pulls sx to vss, so the start-up draws no current in operation.

## Results

The bias bench (benches/bias.sp) runs the cell with the clock generator, the integrator OTA and the CMFB. It ramps vdd in 10 us with the clock at 1 MHz, changes to 125 kHz and back, and then adds 50 mV of square ripple at half the clock. Every figure is taken from period averages of the OTA tail current.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| tail_ratio | 6.5 to 9.5 | 7.98 | 8.01 | 7.92 |
| start_us | at most 200 | 40 | 60 | 28 |
| settle_cycles | at most 24 | 17 | 17 | 17 |
| ripple_pct | at most 5 | 0.88 | 0.95 | 0.79 |
| ib_ota at 1 MHz and 125 kHz (nA) | | 250, 30.6 | 257, 31.3 | 251, 30.9 |
| ib_cmfb, ib_cmp at 1 MHz and 125 kHz (nA) | | 100, 12.2 | 103, 12.5 | 101, 12.4 |
| cell power at 1 MHz (uW) | | 1.17 | 1.10 | 1.28 |

The cell power includes the three output currents. Settling is slower after the change to 1 MHz (17 cycles) than after the change to 125 kHz (9 to 11 cycles).

The start-up figure is taken on the OTA tail, so it includes the OTA's own common-mode loop. In an early scratch run the bias core was already conducting at the end of the 10 us ramp, while the tail current stayed near zero until about 30 us.

## Failures met and fixed

**The current and the resistor node were too high.** The first cut used a diode of W/L = 2. It sat near the top of weak inversion at 100 nA, so vs was 100 mV instead of about 72 mV and the OTA tail carried 3.1 uA instead of 2 uA. The diode and XM2 are now four times wider at L = 1 um. vs is 87 mV at 1 MHz and 84 mV at 125 kHz, and the ratio of the two tail currents is 7.96. The switched capacitors were then trimmed to 16.4 um a side for 250 nA at ib_ota.

**A PMOS size is rejected by the models.** A pfet_01v8 of W = 4 um with nf = 2 and L of 2 um or more stops ngspice with a negative Vsat during parameter checking at tt. W = 8 um with nf = 4 (and W = 2 um with nf = 1) pass, so every PMOS mirror here uses 2 um fingers in multiples of four or more. You should check any new pfet size with a short operating-point run before you use it.
