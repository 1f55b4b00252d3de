# SAR DAC

Each side of the DAC is a 4+4 split array. The MSB array (8C, 4C, 2C, 1C for b7 to b4) sits on the top plate that the
comparator reads (topp or topn). A bridge capacitor joins it to the LSB array (8C, 4C, 2C, 1C for b3 to b0, plus a
dummy 1C) on its own top plate (lsbp or lsbn). Every weight is built from separate unit MIM devices of 2.9 um by
2.9 um, which gives 18.6 fF at tt. The bridge is one device of 2.9 um by 3.19 um.

After the sample cycle the top plates float, and the differential top-plate voltage is

    topp - topn = k (R VR/128 - Vo),   R = B - 128

where B is the offset-binary code on b7..b0 and Vo = vip - vin was sampled. The comparator's d is high when the trial
level exceeds the residue, so the SAR clears the trial bit when d is high.

## Switching

| Condition | Bottom plates | Top plates (topp, lsbp) |
|---|---|---|
| pre high | vcm | vcm |
| smp high, ph1d high | vip (p side), vin (n side), dummy too | vcm while ph1 is high |
| otherwise | bit high: vrp on the p side, vrn on the n side; bit low: the opposite; dummy on vrn (p side) or vrp (n side) | floating |

Because ph1 falls before ph1d, the top plates open before the bottom plates leave the input, so the sampled charge
does not depend on the input switches' injection. VRP is switched by a PMOS alone and VRN by an NMOS alone. The VCM
and input switches are transmission gates. Every digital input enters through the cell's own inverter.

The decoder makes three select lines. The input line is smp and ph1d with pre held out, so the input and precharge
gates can never be on together. The reference line is low whenever either of the other two is high. For each bit,
one NOR and one NAND of the reference line with the inverted bit, and their inverses, drive the four reference gates
of both sides. The reference gates therefore close one to two gate delays after the input gates open.

## Sizing

| Item | Value | Reason |
|---|---|---|
| unit C | 18.6 fF at tt | at most 20 fF, and keeps the sampling load of each integrator output near 0.62 pF |
| bridge | 20.4 fF at tt | (16C + Cpl)/15 with Cpl = 7.7 fF on lsbp (4.7 fF of reset-gate junction, 3 fF of wire) |
| input gates, 8C and 4C | 1.5 um and 0.75 um, N and P | 182 kOhm um at ss_cold, so R C stays near 18 ns |
| precharge gates, 8C and 4C | 1 um and 0.5 um | a whole cycle to settle |
| top-plate reset gates | 4 um, N and P | 45 kOhm into 310 fF at ss_cold |
| VRP PMOS, 8C | 0.84 um | 18 kOhm into 150 fF |
| other gates | 0.42 um | R C under 10 ns |

The bridge uses the unit's width, so its ratio to the unit moves by only 0.3% across the MIM width corners.

The capacitance that each integrator output must charge while the DAC samples is given below. It was found by AC
analysis of the netlist with smp, ph1 and ph1d high.

| Corner | Sampling load | Idle load |
|---|---|---|
| tt | 617 fF | 8 fF |
| ss_cold (cap high) | 722 fF | |

## Results

Schematic, from benches/sar_dac.sp. Two DACs sample Vo = +0.1 V and -0.37 V and see the same 22 codes, in pairs one
step apart (0/1, 15/16, 31/32, 33/34, 63/64, 127/128, 143/144, 153/154, 191/192, 239/240, 254/255). The DNL compares
each pair's step with the mean step from code 0 to code 255. The offset is the interpolated zero crossing minus
128 Vo/VR, the worse of the two inputs.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| lsb_mv | 3.35 | 3.39 | 3.26 |
| gain | 0.857 | 0.869 | 0.834 |
| dnl_max_lsb | 0.077 | 0.151 | 0.075 |
| offset_lsb | -0.055 | 0.035 | -0.040 |
| decisions_ok | 1 | 1 | 1 |

The worst DNL at ss_cold is the 0/1 pair with Vo = +0.1 V, where the top plates are 0.52 V apart. Every other pair
stays within 0.08 LSB, so the step there most likely comes from junction and gate capacitance that varies with the
top-plate voltage. It does not reach a decision, because the SAR compares only near the zero crossing.

The gain is below 1 because the comparator's input pair, the top-plate reset gates and the wire add about 50 fF to
the 300 fF of each top plate.

## Failures found and fixed

**Sampling load above 0.65 pF.** With a 3 um square unit (19.8 fF) the MIM alone was 615 fF a side, and the switch
junctions and channels brought the sampling load to 655 fF at tt. The unit is now 2.9 um square.
