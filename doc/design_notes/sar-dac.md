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

## Schematic

The cell is drawn in `cells/sardac.sch`. The control logic sits at the top left. Below it, each bit has a
column with its decoder in the middle row, its p-side switches and units above, and its n-side switches and units
below, so the n side mirrors the p side about the row of decoders. The columns run from the dummy and b0 on the left
to b7 on the right. The bridges, the lsbp and lsbn resets and their wire loads sit between b3 and b4, and the
top-plate resets and wire loads sit at the right edge, where topp and topn leave the cell. Every unit capacitor is
its own instance on the plate wire, so each unit keeps its own mismatch draw. The wire loads stay in the drawing as
plain capacitors until the cell is laid out.

| Subcircuit | Contents | Uses |
|---|---|---|
| sardac_decode | bit inverter, NOR for x, NAND for y and an inverter on each | 8 |
| sardac_switch8, sardac_switch4, sardac_switchmin | VCM and input transmission gates, VRP PMOS and VRN NMOS of an 8C, a 4C, and a 2C or 1C weight | 4, 4 and 8 |
| sardac_inv, sardac_invx2 | inverters of 0.42/0.84 um and 1/2 um | 27 and 6 |
| sardac_nor2, sardac_nor2x2, sardac_nor3, sardac_nand2 | gates of the control logic and the decoders | 9, 2, 1 and 8 |

The series stacks keep the order of the device list. Input a of sardac_nor2, sardac_nor2x2 and sardac_nor3 drives
the PMOS next to vdd, and input b of sardac_nand2 drives the NMOS next to vss. The dummy switches and the reset
gates are drawn flat, because none of them repeats with the same gates.

`make schematic-check` matches the flattened drawing against the retired device list `cells/src/sardac.cir`, read from the last commit that held it, with netgen, wire loads
included, and netgen compares the sizes too. The device names below the top level carry their subcircuit's
instance name (XMrp7p of the list is XMrp in xswp7, for example), and so do the nets inside the subcircuits.

The drawn cell and the generated one it replaces give the same figures in `signoff sim signoff/halis.toml sar_dac
--corner tt` (schematic): lsb_mv 3.398, gain 0.870, dnl_max_lsb 0.023, offset_lsb -0.007 and decisions_ok 1. These
do not match the tt column of the results below, which has not been rerun.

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

**Drawn sardac refused by xschem.** xschem wrote no netlist and exited with status 10, because the switch
subcircuits declared `bot` as an output in the schematic but as inout in the symbol. Both now declare it inout.

**Wire loads counted as extra devices.** The schematic check dropped the Cwire lines from the device list, while
the drawing keeps them, so netgen found four capacitors more in the drawing. The check now keeps the wire loads of
the cells listed in `WIRE_LOADS`.
