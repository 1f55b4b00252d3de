# Integrator gain error at ff_hot

At ff_hot the converter's static error grew with the input (4 LSB13 at -0.2 VR, 13 LSB13 at -0.7 and +0.8 VR, the same at 125 kHz), and the residue moved with the input instead of staying at -0.6 VR. The cause was a charge injection that followed the comparator decision D. The fix widens the VRP switches of C5.

## Testbench

The integrator_dc testbench runs the integrator level with the scbm and clockgen cells through one conversion's sequence at a DC input: reset, 16 steps, the three-cycle inversion, 16 swapped steps and the halving step. Ideal sources and XSPICE flip-flops clocked by STEP stand in for the controller, and a flip-flop strobed by ph1 on the sign of Vo stands in for the comparator. The deck follows the charge equations with the decisions that were taken, prints the error of Vo in LSB13 at the end of every cycle, and gives the residue error at the SAR sample (`dc_error_lsb`, project row integrator_dc_error, at most 4 LSB13 at -0.7 and +0.8 VR in both modes). One run takes 2 to 3 minutes of one core in either mode with other runs beside it, which misses the aim of well under a minute.

## Cause

At the end of ph2 the summing switch of C5 (an 8 + 8 um transmission gate) opens while the reference switch still holds the input plate. Part of the gate's channel charge goes to the summing node, and that part depends on how firmly the input plate is held during the fast gate edge. With d high the p side is held by the 2 um VRP PMOS (about 3.8 kOhm at ff_hot, besides the reference's 1 kOhm) and the n side by the 2 um VRN NMOS (about 0.7 kOhm), and with d low the two swap. The differential charge therefore follows D. At ff_hot Vo stepped by about 1.5 mV against D between the end of ph2 and the next ph1, which explains the 1 mV steps at the start of some cycles that the note on the integrator capacitors and switches left open.

An error proportional to D acts as a reference error. It enters both periods with the sign of the count, so the inversion does not cancel it, and the residue moves by the error times S, which grows with the input (S near 26 at 0.8 VR gives 10 LSB13). At ss_cold the gate is in weak inversion and carries little charge, so the error almost vanishes there.

The per-cycle errors ruled out the other candidates. The summing node was within 0.06 mV of its final value at the end of ph2 at ff_hot, so the OTA's gain at its real swing was not the cause. Leakage across C3 or at the summing nodes would follow Vo and shrink it, while the error followed D. A smaller part, about 0.6 mV a cycle for each volt of Vo at ff_hot, does follow Vo, but it makes Vo grow, so it is not leakage either. It was not traced further, because it leaves less than 1 LSB13 at ff_hot once the D part is gone.

## Fix

Both VRP switches (XMRFPP, XMRFPN in intcap) went from 2 to 6 um, which holds the input plate about as firmly as the 2 um VRN NMOS at ff_hot. The residue error at 0.8 VR and 1 MHz, from ngspice runs of the integrator_dc deck on the schematic:

| Corner | VRP switch 2 um | VRP switch 6 um |
|---|---|---|
| tt | +3.1 LSB13 | -2.1 LSB13 |
| ss_cold | -0.2 LSB13 | -0.3 LSB13 |
| ff_hot | +9.7 LSB13 | -0.05 LSB13 |

With the 6 um switches, `signoff sim` of the integrator_dc bench on the schematic gives these residue errors in LSB13:

| Corner | -0.7 VR, 1 MHz | +0.8 VR, 1 MHz | -0.7 VR, 125 kHz | +0.8 VR, 125 kHz |
|---|---|---|---|---|
| tt | +2.0 | -2.1 | +0.2 | +0.02 |
| ss_cold | +0.4 | -0.3 | -0.3 | +0.4 |
| ff_hot | -0.3 | -0.05 | -0.7 | +0.6 |

The whole converter at ff_hot now gives +3 LSB13 at -0.7 VR and -2 LSB13 at +0.8 VR at 1 MHz, and +3 LSB13 at -0.7 VR at 125 kHz (13 LSB13 at each before). These three are from ngspice runs of the convert and convert_slow decks that `signoff sim` wrote, on the schematic, because `signoff sim` stopped each at its bench's time limit on a loaded machine (the 1 MHz runs took 12.5 minutes, the 125 kHz run 18 minutes). The other corners and inputs of the converter were not run again.

What is left at tt comes from the 0.9 V steps, where d differs from the cycle before. The class-A output stage slews, the output common mode moves by up to 0.35 V, and about 1 mV is still on the summing node at the end of ph2. Each such step leaves about +1 LSB13, of which the next step takes back 0.6. At 125 kHz the steps settle and the error stays under 1 LSB13 at every corner.
