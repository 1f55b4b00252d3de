# Integrator capacitors and switches

The intcap cell holds C3, C4 and C5 (200 fF MIM each, per side), their switches and the gate logic. Every control input passes through the cell's own two-inverter buffer, and each switch gate is made by one NAND or NOR gate and a driver, so the early and delayed phases keep their order through equal gate depths. The OTA's inputs are wired so that outp - outn falls when sump - sumn rises, and C3 closes the loop from each output to the summing node of its own side.

## Switch timing

| Switch | Plates | Closed |
|---|---|---|
| C5 summing plate to VCM | summing | ph1 |
| C5 summing plate to its summing node | summing | ph2 and ref_en |
| C5 input plate to its own input, the other input, or VCM | input | ph1d, chosen by swap and half |
| C5 input plate to VRP (p side) or VRN (n side) | input | ph2d, ref_en and d |
| C5 input plate to VRN (p side) or VRP (n side) | input | ph2d, ref_en and db |
| SR, C3 short | both | rst or inv1 |
| SI, C4 output plate to the output | output | inv0 and ph2d |
| S9, C4 summing plate to VCM | summing | inv0, in ph1 and ph2 |
| S10, C4 output plate to VCM | output | inv0 and ph1d, inv2 and ph2d |
| S11, C4 summing plate to the opposite summing node | summing | inv2 and ph2 |

The summing-side switches open on the early phases and the input-side switches on the delayed ones, so the charge on each capacitor is fixed by a switch at a constant potential. C4 is cleared in the first phase of inv0, takes Vo in its second phase, and gives back -Vo in inv2. Its summing plate moves from VCM to the opposite summing node, which makes the inversion insensitive to the junctions on the output plate, and the crossing gives the sign.

## Functional check

A scratch testbench at tt (1 MHz, ideal bias currents, phases from the clockgen cell, VIN = 0.2 V through 9 kOhm) ran reset, three integration steps, the inversion, a swapped step, a halving step and reset again.

| Cycle | Expected Vo (V) | Simulated Vo (V) |
|---|---|---|
| reset | 0 | 0.000 |
| d low | 0.700 | 0.6999 |
| d high | 0.400 | 0.4015 |
| d high | 0.100 | 0.1008 |
| inv0, inv1, inv2 | -0.0997 (from 0.0997 at the end of inv0) | -0.0997 |
| swap, d low | 0.200 | 0.1999 |
| half, d high | -0.300 | -0.2987 |
| reset | 0 | 0.000 |

The inversion returns -Vo within 0.05% of the value held at the end of inv0. Vo moved by about 1 mV at the start of some cycles (0.1008 to 0.0997 as inv0 begins, and 1.5 mV on the step where d changes). That is the summing switch's charge, which split unequally while the VRP switch held its input plate more weakly than the VRN switch, and it set the gain error at ff_hot. The design note "Integrator gain error at ff_hot" gives the cause and the fix.

## Schematic

The cell is drawn by hand in `cells/intcap.sch`. The control buffers and the gate logic sit in rows at the top, and the p half of the switched network is mirrored by the n half about the centre line, with the inputs and references at the outer edges and the summing nodes and outputs at the centre. S11 is the only element whose label crosses to the other half. The repeated groups are subcircuits of their own, each drawn with its sizing reasons.

| Subcircuit | Contents | Uses |
|---|---|---|
| intcap_buffer | two inverters, NMOS 0.5 um, PMOS 1 um | 13 control inputs |
| intcap_nand2, intcap_nand3, intcap_nor2 | switch gate logic | 9, 2 and 4 gates |
| intcap_inv | switch driver, NMOS 1 um, PMOS 2 um | 13 drivers |
| intcap_tgate4, intcap_tgate8 | transmission gates of 4 + 4 and 8 + 8 um | 16 and 4 switches |

Each 200 fF capacitor is drawn as four 50 fF units (C5P1 to C5P4 and so on), one instance for each unit of the array, so that every unit takes its own mismatch draw. The kit's model gives C = 2 fF/um2 (W + 0.15 um)(L + 0.15 um), so a unit of 4.925 um gives four times 51.51 fF, exactly the 206.05 fF of the 10 um square it replaces. At the cap_high and cap_low corners the four units are 1.9% above and below the single square, which moves C3, C4 and C5 together.

xschem takes the subcircuit symbols from `cells`, which every xschem call of the makefiles adds to its library path. `build/netlist/intcap.spice` therefore holds the subcircuits below the top level, and netgen flattens them in the LVS and in `make schematic-check`. That check compares the drawing with the retired device list less its wire loads and with each capacitor split into its four units. netgen compares the sizes as well and reports a difference as a property error, which the check refuses, so the name-by-name size comparison of the flat drawings is skipped for intcap, whose device names live inside the subcircuits.

## Layout

`layout/intcap.tcl` draws the cell in Magic, and `make layout` writes `build/gds/intcap.gds`. All 97 NMOS and 100 PMOS devices sit in one NMOS row on the vss rail and one PMOS row under the vdd rail, abutted as in the OTA. From the left, each row holds six control buffers and two gates, the p switches, the rest of the logic, the n switches in mirror order, and six more buffers and two gates. The switch blocks sit under the two sides of the capacitor array. The second top-plate driver's PMOS is drawn as two 1 um devices, so the PMOS row has an even count and its gate contacts fall halfway between those of the NMOS row.

Source and drain tracks run on metal3 below the vss rail and above the PMOS row, and gate tracks on metal2 between the rows. Every strip reaches its own track on a metal2 stub, and a net that lands in more than one band gets a metal4 column. The plate nets take the tracks next to the rows in a fixed order, in which each summing node lies between VCM and a reference, and a free track parts them from the logic tracks, which are packed by the left-edge rule. Every track is at least 1.2 um long. The two summing-node tracks of a band span the same width mirrored about the centre line, so that a logic column crossing one also crosses the other. The logic columns keep 3 um from the array buses and stay off the x range of C5's top-plate tracks, which float between the phases.

SR is the only switch whose output strips take no track. Each of its two devices joins its output strip to the neighbouring SI strip of the same net on a 1.14 um metal2 jumper, and its source and drain carry metal1 only over the lowest fifth of the strip (the generator's `viasrc` and `viadrn` of +20), where the stubs land.

The array holds 8 by 6 units at a pitch of 6.595 by 21.6 um. The outer ring of 24 units are dummies whose top plates are tied to their own bottom plates, and the metal3 ring under them goes to vss. The 24 active units take this pattern (top row first), which puts every capacitor's centroid at the centre of the array and mirrors the p side onto the n side:

| | | | | | |
|---|---|---|---|---|---|
| C5P | C3P | C4P | C4N | C3N | C5N |
| C4P | C5P | C3P | C3N | C5N | C4N |
| C4N | C5N | C3N | C3P | C5P | C4P |
| C5N | C3N | C4N | C4P | C3P | C5P |

Each unit sends its bottom plate down on metal3 and its top plate on metal4 into the channel below its row, where each plate net has its own metal2 track out to its bus on the array's side (p nets on the left, n nets on the right). The channel holds 22 tracks. The tracks of the bottom plates of C3, C5 and C4 lie nearest the row above (o4p, outp, a5p, a5n, outn, o4n, with an empty track on each side of each output), then C4's top plates s4p and s4n between two grounded shield tracks, then t5p, sump, sumn and t5n with an empty track between each two, then a third shield track. No other plate's stub therefore reaches a summing-node track, and no C4 top-plate track runs beside a C4 bottom-plate or output track. The shield tracks run across the array between the shield columns and tie to the dummy ring.

The buses are metal4 columns on a 0.84 um grid beside the array, in this order outward from it: a grounded shield, C5's top plate, the summing node, a second shield, C4's top plate, a third shield, C4's bottom plate and, beyond a wider gap, the output and, four pitches further out, C5's bottom plate. The buses run the whole height of the array and both track bands, so the gap keeps C5's bottom plate, which swings between the input and a reference, from loading the output. The shields part the summing-node and C5 buses from the logic columns on one side and from C4's buses on the other, and C4's top-plate bus from its bottom-plate bus. In both track bands the C4 top-plate track and the C4 bottom-plate track are parted by the vinn track.

| Port | Layer | Port | Layer |
|---|---|---|---|
| vdd, vss | metal1 rails | vrp | metal3, PMOS track band |
| vinp, vinn, vrn, vcm | metal3, NMOS track band | sump, sumn, outp, outn | metal3, NMOS track band |
| ph1, ph1d, ph2, ph2d, rst, inv0, inv1, inv2, swap, half, ref_en, d, db | metal2, gate tracks | | |

The intcap_step testbench runs the cell alone with ideal 1 MHz phases and a behavioural OTA of 1e5 gain: a reset cycle, then one step with d high that takes C5 from the inputs (0.2 V differential) to the references (0.5 V). The figure is the output step against (C5/C3) (Vin - VR), in percent. A gain error e moves the fine code by e times the residue over 32, so the limit of 0.8% is 1 LSB13 for a residue of VR.

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| intcap_step.step_error_pct | -0.19 | -0.36 | -0.11 | extracted layout, `signoff run signoff/intcap.toml` |
| intcap_step.vo0 (offset after reset) | +0.18 mV | +0.17 mV | +0.16 mV | extracted layout, same run (its intcap_step logs) |
| intcap_step.step_error_pct | +0.31 | -0.002 | -0.002 | schematic, `signoff sim signoff/intcap.toml intcap_step --schematic` at each corner |
| cell area | 30492 um2 | | | extracted layout, `signoff run signoff/intcap.toml` |
| extracted wiring capacitance | 2374 fF in 2275 capacitors | | | extracted layout, same run |

The run is clean in Magic's rules and in the PDK's KLayout deck, netgen matches the extracted devices to the schematic, and the planted fault (a unit of C3 wired to C5) fails the LVS. Magic extracts 2.16 fF between the plates of every unit beside the MIM device, which adds the same 8.6 fF to C3, C4 and C5 and leaves the ratio alone. Beyond that, the wiring adds 1.7 fF to C3 (sump to outp, 10.3 fF in all), 0.5 fF to C5 (t5p to a5p, 9.1 fF) and 1.2 fF to C4 (s4p to o4p, 9.8 fF). C4's top plate couples 0.30 fF into the output of its own side. Each joined output and summing node has 150 to 153 fF of wiring to other nets, which loads the OTA in reset (OTA note, reset networks with the drawn intcap). The d and db buffers sit beside the p switches, so db_b and db_t still couple 0.2 fF each into t5p with no partner on the n side. Removing them with every other capacitor of d, db and the reference-switch gates changes the error that each large integration step leaves by about 0.4 LSB13 (see the inversion failure below).

## Layout failures and fixes

The transmission gates first gave the NMOS and PMOS halves of each switch the same instance name, so the kit's generator rebuilt the NMOS instance as a PMOS in the NMOS row. LVS then found 20 NMOS missing, and DRC found n-well in the NMOS row. Each half now carries its own suffix.

The metal3 tracks were first 0.3 um wide at a 0.6 um pitch. The pads of via2 and via3 are taller than the track, so pads on neighbouring tracks came within 0.28 um, and two pads side by side on one track left a notch narrower than the spacing rule. The tracks are now 0.34 um wide at a 0.7 um pitch, as in the CMFB. Tracks shorter than 0.7 um failed the metal3 area rule and are now lengthened to 1.2 um, and the via stacks in the array channels carry a 0.5 um metal3 pad.

The first drawn channel order gave a step 2.0 to 2.9% short of g = 1 (-2.52% tt, -2.05% ss_cold, -2.94% ff_hot). Removing groups of the extracted capacitors from the netlist (a scratch run of the intcap_step testbench) located the loss. C3 carried 4.2 fF of wiring beyond the unit fringe against 0.8 fF on C5, which cost 1.5%. SR alone gave 2.5 fF of it, about half in its parallel stubs and half in its own strips. The floating C4 coupled each output into C5's top plate and the summing node (o4p to t5p 4.3 fF, s4p to sump 4.1 fF) through channel tracks 1.2 um apart and through bus columns 3.4 um apart, which cost about 1%. The channels now place the summing-node group farthest from the units between shield tracks, the buses have shield columns, and SR has its jumper and short metal1, so the step error was then -0.16 to -0.36%.

The new channel order first moved the offset after reset from below 0.2 mV to 0.75 mV at tt and 1.95 mV at ss_cold. The inner shield column pushed several logic columns across the span of one summing-node track only (rst_t coupled 0.22 fF into sump and nothing into sumn, and rst falls just before the offset is read). The summing-node tracks now span the same mirrored width, and the logic columns stay off the x range of C5's top-plate tracks (ph2d_t had coupled 0.18 fF into t5n alone). The offset was then below 0.1 mV at every corner, and 0.18 to 0.26 mV after C4's top plates got their own shield tracks.

The shield columns first stopped at the lower shield track of the top channel, so the upper shield track's via pads on metal4 were isolated and failed the metal4 area rule. The columns now reach the upper track.

The first extracted run gave 3.7 mV of output offset after reset and -5.9% on the step at ss_cold. The column of gin_b stood next to the sump bus and the tracks were packed without regard to the plate nets, so gin and gin_b coupled 3.4 fF into sump and 2.0 fF into sumn, and the output moved by 30 mV in each ph1. The plate nets now take fixed tracks, the logic columns keep away from the buses, and the channel order keeps the summing nodes beside their own C5 plates only. The offset after reset is now below 0.2 mV at every corner.

The first channel order put the output and summing-node tracks at the minimum pitch beside C5's and C4's plates, and C5's bottom-plate bus beside the output's, which gave each joined output and summing node about 166 fF of wiring and cost the OTA's reset networks 6 deg (OTA note). An empty track on both sides of each output and summing node in the channels, and four pitches between the output's bus and C5's bottom-plate bus, brought it to 150 to 153 fF. The row pitch went from 17.4 to 21.6 um for the channels' seven empty tracks. intcap_step's figure moved by -0.10 to -0.16% with this change (-0.04, -0.26 and +0.05% before at tt, ss_cold and ff_hot, `signoff sim` of intcap_step on the earlier layout). Two further steps were taken back. Empty tracks beside the summing nodes in the track bands brought the load to 142 to 145 fF, but moved the integrator_dc residue with intcap extracted from 4.80 to 5.69 LSB13 at tt and from 10.25 to 12.87 LSB13 at ff_hot (`signoff sim` of integrator_dc, scratch copies of the converter's configuration with intcap's layout). Moving the summing-node and output buses two pitches further out as well gave 136 to 140 fF, but made intcap_step's figure about 0.2% more negative at every corner (-0.47% at ss_cold). With the output's bus moved out, its n-band track was first shorter than the metal3 area rule allows, because the fixed tracks had no minimum length. Every track is now at least 1.2 um long.

## Inversion error from C4's wiring

With the previous layout, one conversion at +0.3 VR and tt gave code 1246 (17 LSB13 of error) against 1230 with the schematic intcap. The integrator_dc testbench shows the same at tt and +0.8 VR: a residue error of -12.4 LSB13 with the extracted ota, cmfb and intcap (`signoff sim signoff/halis.toml integrator_dc --corner tt`, folder build/signoff/wt_intcap2_idc) against -0.05 LSB13 with the schematic intcap (folder build/signoff/wt_intcap2_idc_sch, run from a copy of the configuration without intcap's layout key). Almost all of it came in the inversion, where the error printed for each cycle went from +1.6 LSB13 at cycle 16 to -20.9 LSB13 at cycle 20, against +0.3 and -0.3 with the schematic.

The cause was C4's wiring. The top-plate tracks of C4 ran beside its bottom-plate tracks in every array channel, in both track bands and in the bus columns, so the wiring added 23 fF to C4 (s4p to o4p, 32.0 fF with the unit fringe) against 1.7 fF to C3. The inversion returns Vo times C4/C3, so Vo came back about 10% too large. The top-plate track also ran beside the output track (s4p to outp 9.7 fF). In inv2 that coupling joins the output to the opposite summing node while the output swings from Vo to -Vo, which added about another 9%. A scratch ngspice run of the same deck with the schematic intcap and only the extracted capacitors of s4p, s4n, o4p and o4n gave an inversion step of -31 LSB13, which confirmed the group.

C4's top plates now have their own shield tracks in the channels and a shield column on each side of their bus, and in the track bands the vinn track parts them from the bottom plates. The wiring then added 1.2 fF to C4 (s4p to o4p 9.8 fF), and s4p coupled 0.29 fF into outp. `signoff sim signoff/halis.toml integrator_dc` with the extracted ota, cmfb and intcap then gave the residue errors of the first column below at +0.8 VR and 1 MHz. The second column is from the same bench with the empty channel tracks of the layout failures above and the OTA's 2.4 um nulling devices (scratch copy of the configuration with intcap's layout key).

| Corner | Residue error, before the reset fix | Residue error, now | Limit |
|---|---|---|---|
| tt | +4.76 LSB13 (build/signoff/wt_intcap2_idc_fix1) | +4.80 LSB13 | 4 LSB13, unmet |
| ss_cold | +0.64 LSB13 (build/signoff/wt_intcap2_idc_ss) | +1.91 LSB13 | 4 LSB13 |
| ff_hot | +11.0 LSB13 (build/signoff/wt_intcap2_idc_ff) | +10.25 LSB13 | 4 LSB13, unmet |

One conversion at +0.3 VR and tt (`signoff sim signoff/halis.toml convert --corner tt --samples 0 --at vin_vr=0.3`, folder build/signoff/wt_intcap2_convert) gave code 1226 (3 LSB13 of error, residue -288.5 mV), 4 LSB13 from the schematic's 1230. The inversion itself is now within 0.6 LSB13 of -Vo at tt. What is left at tt comes from the 0.9 V steps, where d differs from the cycle before. With the extracted intcap each such step leaves about -2.0 LSB13 and the next step takes back 0.4, against -0.4 and +0.3 with the schematic intcap. The large steps go the opposite way in the two periods, so the inversion adds the two periods' parts instead of cancelling them. The cause has not been found. Scratch ngspice runs of the deck to cycle 12, on the extracted netlist of the first rejected change described below (folder build/signoff/wt_intcap2_idc_fix2) with groups of its capacitors removed, gave these errors for the first such step (-2.6 LSB13 with every capacitor in place):

| Removed | Error of the step |
|---|---|
| every intcap wiring capacitor | -0.4 LSB13, as with the schematic |
| d, db, their buffer nets and the reference-switch gates | -2.2 LSB13 |
| logic nets to plate nets | -2.1 LSB13 |
| plate and logic nets to vss, vdd, vcm, the references and the inputs | -1.8 LSB13 |
| C4's nets | -2.7 LSB13 |
| plate nets to each other, apart from each capacitor's own fringe | -2.8 LSB13 |
| logic nets to each other and to the supplies | -2.6 LSB13 |
| none, but each capacitor averaged with its p and n mirror | -2.3 LSB13 |

No single group accounts for it, so the mechanism is spread over the wiring.

At ff_hot the error also falls by about 0.25 LSB13 in each small step with d high and rises by about 0.15 LSB13 in each with d low. That is a charge that follows D, of the kind that the note on the integrator gain error at ff_hot describes for the summing switch, and the inversion does not cancel it either. The previous layout was not run at ff_hot, so it is not known whether this part is new.

Two further layout changes made the tt residue worse and were taken back. Parting the outputs from C5's bottom plates in the channels and bands, with S11's driver turned so that its output strip faced away from the n side's S11, gave +5.9 LSB13 (folder build/signoff/wt_intcap2_idc_fix2). Then a channel order that reads the same with p and n exchanged, and empty tracks beside the summing nodes in the bands, gave +6.9 LSB13 (folder build/signoff/wt_intcap2_idc_fix3). Both added wiring capacitance to the outputs and to C5's bottom plates.

