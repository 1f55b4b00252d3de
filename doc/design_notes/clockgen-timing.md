# Clock generator timing

## Design

The clock generator (cells/clockgen.sch) buffers CLKA through its own inverter pair and builds every phase edge from a chain of gates, so the order of the edges holds at every corner and only the gaps change. On a rising CLKA, ph2 falls at once, ph2d follows through a delay, step rises a further delay after ph2d has fallen, and ph1 rises only when a delayed copy of step (sd) is high. On a falling CLKA, ph1 and step fall at once, ph1d follows through a delay, and ph2 rises only after a further delay from ph1d and only while sd is low.

Each delay is an inverter or gate driving a res_high_po resistor into a small MIM capacitor, restored by an inverter. The delayed copies (ph1d, ph2d) are the OR of the phase and its delayed copy, so they rise with the phase and fall late.

The gates read the real output nets (ph1d, ph2d) and the delayed step, so each phase can rise only when the other side has fallen at the output. A runt or glitch on CLKA can shorten or drop a phase, but it can't make two phases overlap. The runt test below applies high runts in the low phase and low runts in the high phase (3 to 40 ns, at several positions, including just after ph2 and ph1 rise).

## Schematic

The schematic is drawn as three rows, one for each gate chain (ph1, ph2 and step), with the clka buffer at the start of the ph2 row and the phase drivers in a column on the right. Each row reads as a chain from its NOR gate through the predriver, the RC delay and its restoring inverter to the next gate. The gate inputs that come from another row (ckb, ck, the delayed copies and the phase outputs) are labels. Because the cell has no layout, the wire loads on the outputs are drawn as capacitors. The instances are kept in the device list's order, so the netlist is the one that the list gave, line for line, and `make schematic-check` matches the drawing against that list with netgen.

## Measured timing

Scratch runs with 150 fF of MIM load on ph1, ph2, ph1d and ph2d (plus the cell's own 40 fF wire estimates), at the extremes of the 50 mV supply ripple:

| gap (ns) | rule | tt, 1.8 V | ss_cold, 1.625 V | ff_hot, 1.975 V |
|---|---|---|---|---|
| ph1 falls to ph1d falls | 5 to 10 | 6.8 | 8.7 | 5.6 |
| ph2 falls to ph2d falls | 5 to 10 | 6.7 | 8.5 | 5.5 |
| ph1d falls to ph2 rises | at least 10 | 21.4 | 29.2 | 16.5 |
| ph2d falls to step rises | at least 5 | 9.7 | 13.2 | 7.6 |
| step rises to ph1 rises | at least 25 | 40.0 | 57.6 | 29.9 |
| ph1d rise against ph1 rise | together | 0.01 | -0.01 | 0.01 |

In the runt test, the largest voltage at which two phases (ph1 or ph1d against ph2 or ph2d) are both high is 12 mV at ff_hot, 10 mV at tt and 8 mV at ss_cold.

## Failures met and fixed

**The ph1d lag left its window at ss_cold.** The first cut set the lag with a 250 kOhm resistor into 20 fF and a short restoring inverter. It gave 6.1 ns at tt but spread by a factor of 1.75 to 1.96 between ff_hot and ss_cold, because the resistor (plus or minus 14%), the MIM capacitor and the inverter all move the same way at those corners. The lag was 12.2 ns at ss_cold. The resistor is now 90 kOhm, and the restoring inverter has L = 4 um, whose own delay spreads less than the RC. The spread is now 1.56, and the lag stays between 5.6 and 8.7 ns.

## Power

At 1 MHz and tt the cell draws 4.3 uW with the bench loads (150 fF on each of ph1, ph2, ph1d and ph2d) in a scratch run with the junction areas of the netlist, and 2.3 uW with its own wire estimates alone. The bias bench prints 4.17 to 4.20 uW for the same case. The difference comes from the `ngbehavior=hsa` setting that signoff gives ngspice, not from the junctions, which are kept in both runs and are worth only about 0.08 uW. Under that setting the gaps are also shorter than in the table above (at tt, 18.0 ns from ph1d to ph2 and 35.8 ns from step to ph1), and they still meet every rule at ss_cold and ff_hot.

The supply charge, split by the PMOS that delivers it, goes as follows at tt with the bench loads.

| node | power (uW) |
|---|---|
| ph1, ph2, ph1d, ph2d drivers (bench load and wire estimate) | 2.54 |
| x5, into the step delay (480 kOhm, 45 fF, restoring gate) | 0.30 |
| pd1 and pd2, into the 600 and 300 kOhm delays and the ph1d, ph2d drivers | 0.51 |
| x1 and x2, into the 90 kOhm delays and the ph1, ph2 drivers | 0.40 |
| everything else | 0.57 |

The phase loads are external, so only the 1.8 uW inside the cell can be reduced. Trading the MIM capacitors for longer resistors saves little, because the res_high_po body adds about 0.037 fF per um of length. The long restoring gates (L = 2 and 4 um) carry a large part of each delay node, and they are long to limit the crowbar current that a slow RC edge causes in a short gate. A scratch run with smaller capacitors, longer resistors and restoring gates of W = 0.42 um, L = 2 um gave 4.15 uW, so that change was not kept. A larger saving needs delay stages that switch little capacitance, for example inverters starved by long devices with static gates, followed by current-limited restoring gates. With the full 200 fF budget on four phases, the phase loads alone cost 2.6 uW, so the 3 uW clock budget holds only if the real phase loads stay well below that budget.
