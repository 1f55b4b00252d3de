# Controller flow

## Design

The controller (rtl/halis_ctrl.sv) is taken from RTL to a routed and filled layout by the stock OpenROAD flow scripts on sky130hd. The project adds only the configuration, the constraints and a hook after clock tree synthesis. The flow runs on one core with a fixed router seed, and everything it writes goes into one run folder.

| File | Contents |
|---|---|
| flow/config.mk | design, corners, floorplan, repair settings, seed |
| flow/halis_ctrl.sdc | clocks, port budgets, derates, exceptions |
| flow/post_cts.tcl | timing repair after the clock tree, with the constraints read again |
| flow/run.sh | runs the flow into a folder, then times it at each corner |
| flow/timing.tcl | routed timing and SDF with one corner loaded |
| flow/clka_tb.sv, flow/powerup.py | gate-level CLKA pulse test |
| benches/flow.sh | the sign-off bench `flow` |

To build the layout in build/flow, run `make flow`. To run the flow into a folder of your own, run `flow/run.sh FOLDER`. The layout is in FOLDER/results/sky130hd/halis_ctrl/base/6_final.gds, the routed netlist is copied to FOLDER/halis_ctrl.v, and each corner leaves timing_CORNER.log and halis_ctrl_CORNER.sdf in FOLDER. To run the CLKA test on the routed netlist, run `make runt-clka`, which builds the layout first when a source has changed.

## Corners

The supply range is 1.65 to 1.95 V and the temperature range is 0 to 70 C. The kit's Liberty views have no slow view at 1.65 V, so the slow corner is the slow view at 1.60 V, the nearest below the range. At that voltage the cells are slower cold than hot (temperature inversion), so the cold view is used. Timed with each view, the routed block showed 3.65 ns of setup slack with ss_n40C_1v60 against 4.40 ns with ss_100C_1v60. The fast corner is the fast view at 1.95 V, and cold is again the faster (hold slack of 0.187 ns against 0.194 ns with ff_100C_1v95). Both views lie outside 0 to 70 C, so they bracket the range.

| Flow corner | Liberty | Used for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | setup, output settling |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | hold |

## Constraints

Every clock and input has a 2 ns edge (10 to 90%), given to the tools as 1.5 ns because the library measures transitions between 20 and 80%. Both corners carry a 5% derate, early and late.

| Item | Constraint | Reason |
|---|---|---|
| CLK | 1000 ns clock | 1 MHz master clock |
| STEP | 1000 ns clock, its own | made by the clock generator from CLKA (8000 ns in slow mode, timed at 1000 ns) |
| divided clock | CLK divided by 8 on the divider's last register, created after the tree is built | clocks the slow enable of the clock switch |
| D | input delay 600 ns max and 25 ns min from STEP | D changes at least 400 ns before STEP and no sooner than the first phase edge after it |
| switch controls, code, DONE | output delay 990 ns max and 0 min to STEP, 10 fF load | outputs must settle within 10 ns of STEP rising |
| MODE, RST_N | max delay 10 ns, no hold check | asynchronous, reach only synchronisers and reset pins |
| acknowledge from STEP to CLK | max delay 10 ns without clock latency, no hold check | enters a two-flop synchroniser |
| CLKA | none | a clock leaving the block, checked by the gate-level test below |

Timing is repaired once the tree is built. The flow is told to skip its own repair after clock tree synthesis, and flow/post_cts.tcl sets `::clock_tree_built`, reads the constraints again (so the divided clock exists and latencies are propagated), repairs setup and hold with a hold margin of 0.1 ns, and legalises the placement.

## Results

The figures come from the routed layout with the flow's extracted parasitics, in a `signoff sim signoff/halis.toml flow` run of the controller as it was before the reset change of the controller's testbench note. They matched the run of `make flow` in build/flow to the last digit. Each corner is timed in its own session with only its Liberty loaded. With that change (one flop more), the CI run of commit 612f012 gave a setup slack of 4.44 ns and a hold slack of 0.18 ns (the worse of the two corners each), 0 routing violations and 431 cells, and a `signoff sim` run of the flow bench gave 6.6 and 10.1 uW at the slow and fast corners. The tables below are from the earlier run.

| Figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | 3.839 | 8.310 |
| worst hold slack (ns) | 0.657 | 0.190 |
| power at 1 MHz (uW) | 4.91 | 7.59 |

| Figure | Value |
|---|---|
| detailed routing violations | 0 |
| cells (without taps and fill) | 445, of them 65 registers, 17 clock buffers and inverters, 54 repair buffers |
| cell area (without taps) | 4512 um2 |
| die | 105.5 um by 105.5 um (11139 um2), 45% used |
| run time on one core | 279 s for the flow and both timing sessions in the bench run, 205 to 296 s in other runs on the shared machine (pin access takes about 80 s in each of the two routing steps) |

The worst setup path runs from STEP through the cycle register to REF_EN, which settles 6.16 ns after STEP rises at the slow corner. The worst hold path is a synchroniser pair at the fast corner. The power comes from the flow's own report at each corner's voltage, with OpenSTA's default activity: each clock toggles at its own rate, and every other input makes 0.1 transitions a clock period with a duty of 0.5, propagated through the logic. Registers and clock cells take 96% of it.

## CLKA pulse test

`make runt-clka` simulates the routed netlist in Icarus with the kit's sky130_fd_sc_hd Verilog models and each corner's SDF. STEP follows CLKA through an inertial delay of 20 ns rising and 1 ns falling, as the clock generator does, and D changes 30 ns after each STEP from a seeded random sequence. MODE is changed both ways in reset, in the middle of a conversion and between conversions (in the bias wait and just before the output cycle). After each change, the test checks that CLKA settles at the expected half period (500 ns fast, 4000 ns slow) within 5 ns. It fails on an unknown CLKA, a missing SDF delay, or a pulse shorter than 490 ns.

| Figure | slow SDF | fast SDF |
|---|---|---|
| shortest CLKA high (ns) | 500.658 | 500.410 |
| shortest CLKA low (ns) | 499.342 | 499.590 |
| CLK to CLKA delay (ns) | 1.684 | 0.406 |
| CLKA edges watched | 818 | 820 |

The shortest pulses are the ordinary half periods, shifted by the rise and fall difference of the CLKA path, so no switch of the divider made a runt.

The registers without a reset (divider, clock switch enables, synchronisers) would stay unknown in a gate-level run. flow/powerup.py finds them in the netlist and forces each to a seeded random value at time zero, releasing it once its own clock has loaded a known value (2.2 us for the CLK registers, 12 us for the rest). CLKA is watched from 20 us.

## Limitations

- The 2 ns edges sit exactly at the library's 1.5 ns transition limit on the six input buffers. OpenSTA lists them as violations of -0.00 ns. A faster source, or a buffer with a higher limit at each pin, removes them.
- CLKA has no output constraint. Nothing in this block is clocked by it, and its pulses are checked in simulation only.
- Icarus ignores the models' setup and hold checks, so the gate-level run does not catch a timing-check violation. Static timing covers them.
- The power assumes OpenSTA's default activity and each corner's own voltage (1.60 V and 1.95 V), not a simulated conversion at 1.8 V.
- The slow enable of the clock switch samples the mode request on the falling edge of the divided clock, which comes from the same CLK edge that changes the request. It is a same-edge path between registers of one clock. The flow put delay gates in it, and it holds by 1.80 ns at the fast corner.

## Failures met and fixed

**Hold looked short with both corners in one session.** The flow's final report showed -0.24 ns of hold slack at the fast corner on the divider. In that session the capture clock took 0.81 ns through the first clock buffer against 0.08 ns on the launch side, a mix of the two corners' slews. Timed with only the fast Liberty loaded, no path of that run held by less than 0.18 ns, so the figures are taken one corner at a time.

**The slow corner was hot at first.** With ss_100C_1v60, the slow figure was 0.75 ns better than with ss_n40C_1v60, because the cells are slower cold at 1.60 V. The slow corner is now the cold view.

**The 2 ns edge broke the transition limit.** Given as 2 ns, the edges put six input buffers 0.5 ns over the 1.5 ns limit. The library measures between 20 and 80%, so the edge is now given as 1.5 ns.

**Icarus stopped on the kit's models.** The timing model of lpflow_bleeder_1 names a pin that it does not have. The make target defines that model's include guard, which leaves it out.

**The SDF annotated nothing.** OpenSTA writes each delay as a minimum and a maximum with no typical value, and Icarus with -Ttyp dropped every delay with only a warning. The target uses -Tmax, and the test fails if CLKA follows CLK with no delay.
