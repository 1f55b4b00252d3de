# Controller flow

## Design

The controller (rtl/halis_ctrl.sv) is taken from RTL to a routed and filled layout by the stock OpenROAD flow scripts on sky130hd. The project adds only the configuration, the constraints, the clock gate's synthesis view and a hook after clock tree synthesis. The flow runs on one core with a fixed router seed, and everything it writes goes into one run folder.

| File | Contents |
|---|---|
| flow/config.mk | design, corners, floorplan, port buffers, clock trees, repair settings, seed |
| flow/halis_clock_gate.v | the clock gate on the library's integrated clock gate (rtl/halis_clock_gate.sv is its model) |
| flow/halis_ctrl.sdc | clocks, port budgets, derates, exceptions |
| flow/post_cts.tcl | timing repair after the clock tree, with the constraints read again |
| flow/run.sh | runs the flow into a folder, then times it at each corner |
| flow/timing.tcl | routed timing and SDF with one corner loaded |
| flow/clka_tb.sv, flow/powerup.py | gate-level CLKA pulse test |
| benches/power.py, benches/power_tb.sv, benches/controller_power.tcl | the routed controller's power in the power bench |
| benches/flow.sh | the sign-off bench `flow` |

To build the layout in build/flow, run `make flow`. To run the flow into a folder of your own, run `flow/run.sh FOLDER`. The layout is in FOLDER/results/sky130hd/halis_ctrl/base/6_final.gds, the routed netlist, its SPEF and its SDC are copied to FOLDER/halis_ctrl.v, .spef and .sdc, and each corner (slow, fast, and typical for the power bench) leaves timing_CORNER.log and halis_ctrl_CORNER.sdf in FOLDER. The SDFs keep only the interconnects to cells of the routed netlist, and the logs are kept free of the machine's folders. `make signoff` and CI build the flow in build/flow before the sign-off, because the power bench reads it there. To run the CLKA test on the routed netlist, run `make runt-clka`, which builds the layout first when a source has changed.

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

## Clock gates and trees

Most STEP-domain registers hold their value for most of a conversion, so three clock gates feed them a gated STEP. The SAR registers (`b`, `trial`) load in the halving and SAR cycles, 9 of 47, the code register in the last SAR cycle, and the wait count only during the bias wait. The cycle, counter, DONE and synchroniser registers stay on STEP itself.

In slow mode the CLK domain would still run at 1 MHz. A fourth gate (`gate_sync`) clocks the CLK-domain synchronisers and the fast enable of the clock switch at 1 MHz while the slow source is off or the divider follows MODE, and otherwise only as the divider leaves count 4, one CLK cycle after CLKA rises. The divider and the slow enable stay ungated. A change from 125 kHz to 1 MHz then reaches the clock switch one to two slow periods (8 to 16 us) later than before, and 30 of the 32 wait cycles still run at the new rate. A MODE pulse shorter than that can be missed in slow mode.

The slow enable samples a copy of the mode request taken on the falling edge of the gated CLK (`want_slow_held`), not the request itself. The request changes on rising CLK edges, one of which is the edge where the divided clock falls and the slow enable samples it. With the request on a gated clock, Verilator and Icarus resolved that edge differently, and the copy removes the same-edge path for every simulator and for the netlist. It also removed the six delay gates that hold repair had put in that path.

Each gate is the library's sky130_fd_sc_hd__dlclkp_1, whose latch holds the enable while the clock is high. In simulation, rtl/halis_clock_gate.sv models it with a latch and an AND gate.

The flow's default trees are built for far larger blocks. They used sky130_fd_sc_hd__clkbuf_16 cells, dummy loads and latency buffers, and every port got a clkdlybuf4s15_1 delay cell as its buffer. The configuration therefore limits the tree to clkbuf_1 and clkbuf_2 cells, turns off dummy loads and insertion delay, and buffers the ports with buf_2. Each of the six clocks (CLK, STEP and the four gated ones) has one root and two leaf buffers.

## Results

The figures come from the routed layout with the flow's extracted parasitics, in a `signoff sim signoff/halis.toml flow` run of the controller with its four clock gates. They match the run of `make flow` in build/flow to the last digit. Each corner is timed in its own session with only its Liberty loaded.

| Figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | 3.612 | 8.248 |
| worst hold slack (ns) | 0.597 | 0.180 |
| power at 1 MHz, default activity (uW) | 2.48 | 3.78 |

| Figure | Value |
|---|---|
| detailed routing violations | 0 |
| cells (without taps and fill) | 442, of them 67 registers, 4 clock gates, 18 clock buffers, 36 port buffers and 12 placement buffers |
| cell area (without taps) | 4140 um2 |
| die | 11452 um2 |
| run time on one core | 188 s for the flow and the three timing sessions, with other runs on the machine |

The worst setup path runs from STEP through the cycle register to REF_EN at the slow corner. The worst hold path is a synchroniser pair at the fast corner. The bench's power comes from the flow's own report at each corner's voltage, with OpenSTA's default activity: each clock toggles at its own rate, and every other input makes 0.1 transitions a clock period with a duty of 0.5, propagated through the logic.

## Power

The converter's power rows count the controller as the flow builds it. The power bench (benches/power.py) first runs the converter with the controller co-simulated as logic, which draws nothing from VDD, and keeps the controller's five inputs as ngspice's event record. It then replays those inputs into the routed netlist in Icarus (benches/power_tb.sv, with the tt SDF), records every net over the same two conversions (the second at each rate), and hands the record to OpenSTA with the tt Liberty (sky130_fd_sc_hd__tt_025C_1v80) and the routed SPEF (benches/controller_power.tcl). Each output carries the SDC's 10 fF. The bench fails unless the routed netlist's DONE falls within 20 ns of the converter run's DONE at the start of each window, so both finish the same conversions.

| Part | 1 MHz | 125 kHz |
|---|---|---|
| analog cells (uW) | 19.32 | 2.51 |
| routed controller (uW) | 4.30 | 0.94 |
| converter (uW) | 23.63 | 3.45 |

The figures come from the power bench of the CI run of commit 4e7b0f7, and a `signoff sim signoff/halis.toml power --corner tt` run gave the same. The controller figure is an estimate from the library's characterisation at tt, not a transistor simulation of the routed netlist, which would take hours of CPU time for a conversion at 125 kHz.

## CLKA pulse test

`make runt-clka` simulates the routed netlist in Icarus with the kit's sky130_fd_sc_hd Verilog models and each corner's SDF. STEP follows CLKA through an inertial delay of 20 ns rising and 1 ns falling, as the clock generator does, and D changes 30 ns after each STEP from a seeded random sequence. MODE is changed both ways in reset, in the middle of a conversion and between conversions (in the bias wait and just before the output cycle). After each change, the test checks that CLKA settles at the expected half period (500 ns fast, 4000 ns slow) within 5 ns. It fails on an unknown CLKA, a missing SDF delay, or a pulse shorter than 490 ns.

| Figure | slow SDF | fast SDF |
|---|---|---|
| shortest CLKA high (ns) | 500.490 | 500.304 |
| shortest CLKA low (ns) | 499.510 | 499.696 |
| CLK to CLKA delay (ns) | 1.471 | 0.339 |
| CLKA edges watched | 818 | 820 |

The figures are from `make runt-clka` on the routed netlist with the four clock gates.

The shortest pulses are the ordinary half periods, shifted by the rise and fall difference of the CLKA path, so no switch of the divider made a runt.

The registers without a reset (divider, clock switch enables, synchronisers) would stay unknown in a gate-level run. flow/powerup.py finds them in the netlist and forces each to a seeded random value at time zero, releasing it once its own clock has loaded a known value (2.2 us for the CLK registers, 12 us for the rest). CLKA is watched from 20 us. The power bench sets them to 0 instead, as the co-simulated controller starts, so that the routed netlist converts in step with the converter run whose inputs it replays.

## Limitations

- The 2 ns edges sit exactly at the library's 1.5 ns transition limit on five input pins (three input buffers and the roots of the CLK and STEP trees). OpenSTA lists them as violations of -0.00 ns. A faster source, or a buffer with a higher limit at each pin, removes them.
- CLKA has no output constraint. Nothing in this block is clocked by it, and its pulses are checked in simulation only.
- Icarus ignores the models' setup and hold checks, so the gate-level run does not catch a timing-check violation. Static timing covers them.
- The flow bench's power assumes OpenSTA's default activity and each corner's own voltage (1.60 V and 1.95 V). The converter's power row takes the controller from the power bench instead (see Power).

## Failures met and fixed

**The converter was over its power limit with the controller counted.** With the flow's default trees (clkbuf_16 cells, dummy loads and delay cells at the ports) and no clock gates, the routed controller drew 8.01 uW at 1 MHz and 2.78 uW at 125 kHz in the power bench's method, which put the converter at 27.3 and 5.30 uW against 25 and 5. The power rows had counted the analog cells only. The smaller trees, the port buffers and the four clock gates above bring the controller to the figures in Power.

**The replayed netlist converted out of step.** With the CLKA test's power-up (random values, released at 12 us), the routed netlist finished its conversions 11 STEP cycles after the co-simulated controller whose inputs it replayed, so it saw each decision in the wrong cycle and gave code 604 for an input whose code is 1229. The power bench now starts those registers at 0, as the co-simulation does, and fails unless the two DONEs agree within 20 ns.

**OpenSTA clocked the 125 kHz window at 1 MHz.** OpenSTA takes a clock pin's activity from its clock's period in the SDC, not from the recorded run, so the controller before its clock gates read 6.5 uW at 125 kHz instead of 2.8 uW. The power script redefines STEP at each window's period.

**An SDF named an antenna diode.** In one placement the router added an antenna diode on STEP. The database and the SDFs written from it have the diode, but the routed netlist does not, so Icarus reported an interconnect it could not annotate. flow/run.sh now drops the SDFs' interconnects to cells that the netlist leaves out.

**The gated synchronisers raced the slow enable in Verilator.** With the mode request on the gated CLK, Verilator let the slow enable see the new request on the edge where the divided clock falls, and Icarus and the netlist the old one, so CLKA switched one slow period apart in the two simulations. The slow enable now samples a copy taken half a CLK cycle later.

**Hold looked short with both corners in one session.** The flow's final report showed -0.24 ns of hold slack at the fast corner on the divider. In that session the capture clock took 0.81 ns through the first clock buffer against 0.08 ns on the launch side, a mix of the two corners' slews. Timed with only the fast Liberty loaded, no path of that run held by less than 0.18 ns, so the figures are taken one corner at a time.

**The slow corner was hot at first.** With ss_100C_1v60, the slow figure was 0.75 ns better than with ss_n40C_1v60, because the cells are slower cold at 1.60 V. The slow corner is now the cold view.

**The 2 ns edge broke the transition limit.** Given as 2 ns, the edges put six input buffers 0.5 ns over the 1.5 ns limit. The library measures between 20 and 80%, so the edge is now given as 1.5 ns.

**Icarus stopped on the kit's models.** The timing model of lpflow_bleeder_1 names a pin that it does not have. The make target defines that model's include guard, which leaves it out.

**The SDF annotated nothing.** OpenSTA writes each delay as a minimum and a maximum with no typical value, and Icarus with -Ttyp dropped every delay with only a warning. The target uses -Tmax, and the test fails if CLKA follows CLK with no delay.
