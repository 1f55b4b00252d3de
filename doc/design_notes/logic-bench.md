# Controller testbench

## Design

The logic bench (benches/logic.py) compiles and runs two Icarus simulations of the controller (rtl/halis_ctrl.sv) in its run folder, and prints `failures` and `unknown_outputs`. A compile error, a run that fails or never reaches `$finish`, and a figure that is missing or printed twice all stop the bench with a non-zero exit code.

| File | Contents |
|---|---|
| benches/logic/halis_ctrl_tb.sv | self-checking testbench with its reference sequencer and stimulus |
| benches/logic/halis_reset_tb.sv | reset test, four controllers started from unknown registers |

The converter in both testbenches is the real-number model `halis_model` (rtl/halis_model.sv, model note) with the ideal parameter set of tests/cases/model_params_ideal.txt: no offsets, no noise and exact capacitor ratios. The checks read only step and d from the model. With the ideal set the first decision of a conversion, taken on an integrator at exactly zero, is always low, so an input beyond -VR gives S = -33 and reaches the code's saturation at -4096. With the model note's tt case the OTA offset makes that first decision high, S stops at -31 and the code at -4095, so the bench's check that the inputs reach both saturation ends failed once with it (a run of this change). The model must not change d at the rising edge of STEP, where the controller and the testbench both sample it, and it does not (it decides at PH1 or PH2 rising).

## Checks

The testbench keeps its own sequencer, advanced at every rising STEP edge with the decision that the controller counts there. Every output is compared in the middle of each cycle (STEP falling), and each mismatch is counted and printed with the time, the STEP count, the conversion and its cycle, the value and the expected value. The first 200 are printed.

| Check | Rule |
|---|---|
| bias wait after reset | 2 STEP edges synchronise the release, then 32 wait cycles with rst high, then the reset cycle, so rst falls at the 35th STEP edge |
| bias wait after a mode change | a new MODE is seen after 2 STEP edges and taken only at the end of the output cycle or during a wait, followed by 32 wait cycles (a change during a wait restarts it) |
| decoded outputs | rst in cycle 0, ref_en in 1 to 16 and 20 to 36, inv 001, 010, 100 in 17 to 19, swap in 20 to 35, half and pre in 36, smp in 37, sel in 37 to 45 |
| counter | +d in period 1, -d in period 3 and the halving cycle, cleared after cycle 0 (read from the controller's `counter` register) |
| SAR register | b = 0x80 from cycle 37, a set bit is cleared when d is high, the next bit is set, and b holds its result until the next halving cycle |
| code and DONE | N = 128 S - (B - 128) saturated to +4095 and -4096, from cycle 46 on, DONE high in cycle 46 only |
| CLKA rate | the acknowledged mode's period (1 us or 8 us, within 2 ns) from the third CLKA rising edge after the sequencer takes a mode, and 12 CLK cycles after a MODE change in reset |
| CLKA runts | every high and low time at least half the source period less 2 ns (the CLK edge time), and at least 498 ns during a switch |
| CLKA switch | once CLKA has left its old period during a switch, it never returns to it |

The clock rule follows the acknowledge path. After the sequencer takes a mode, CLKA keeps its old rate for at most two cycles (the acknowledge's synchroniser), has one stretched cycle while the clock switch hands over, and runs at the new rate from the third rising edge.

The testbench also fails unless its inputs reach both saturation ends and codes in between, unless the counter is seen positive, negative and zero, and unless CLKA was checked in both modes.

| Step of the stimulus | Case |
|---|---|
| reset of 60 CLK cycles | MODE low, high after 10 cycles, low after 40, so the divider follows MODE in reset |
| 7 conversions at 1 MHz | inputs of 0.31, -0.47, 1.5, -1.5, 0, 0.93 and -0.93 VR |
| MODE high in cycle 20 | taken at the conversion's end, then the wait at 125 kHz |
| MODE low in cycle 40, high and low again in the wait | taken in the wait, which restarts |
| RST_N low for 3 CLK cycles in cycle 27 | the conversion is abandoned and a new wait follows |
| MODE high in cycle 37, later RST_N low for 20 CLK cycles in cycle 12 at 125 kHz | mid-conversion change, reset in slow mode |
| MODE low in cycle 45 | too late for that conversion, taken at the end of the next |
| MODE high with RST_N low for one CLK cycle in cycle 10 | the divider follows MODE through and after the short reset |

## Reset test

The reset test runs four controllers, each with its own converter: MODE low and high, each with RST_N low for two and for four CLK cycles from power-up. Every register starts unknown. All 33 output bits are checked for x and z at the release, on both CLK edges and 1 ns after each STEP edge, until 800 us, long enough for one conversion at 125 kHz. Each controller must also finish one conversion, and a controller that doesn't is counted in `failures`.

Every output is known from the first falling CLK edge after power-up (1.0 us), in both modes. The sequencer's outputs are reset by RST_N directly, and the divider's count and the two clock-switch enables take their default branch, which gives 0 for an unknown state, at the first CLK edges. The outputs are therefore checked from the release on (0 cycles after it), which requires RST_N low for at least two CLK cycles. With one cycle, CLKA is still unknown at the release.

## Results

Both figures come from the controller's RTL with the real-number model and its ideal parameter set, not from the transistors. `signoff sim signoff/halis.toml logic` printed, in a run of the change that put the model in place of the first cut's ideal stand-in:

| Figure | Value |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| conversions checked | 30 (4 at +4095, 5 at -4096) |
| CLKA periods checked at the steady rate | 1725 |
| shortest CLKA high and low time | 500 ns at 1 MHz, 4000 ns at 125 kHz |

The planted fault tests/faults/logic_halving_uncounted.patch ends the down count with period 3, so the halving decision is not counted and REF_EN stays low in the halving cycle. With it applied the bench prints 1494 failures, with the model as with the stand-in. The controller as it was before the fix below gives 5 failures (three stalled controllers in the reset test, and two CLKA cycles back at 1 MHz after the one-cycle reset pulse) and no unknown output.

Mutations of the controller, run against the first cut's ideal stand-in (each one edit, then both testbenches), were all found except one: a wait of 31 cycles, period 1 of 17 cycles, the sign of the down count, the inversion order, either saturation value, the SAR decision's sense, a mode taken in any cycle, no wait after a mode change, a wait not restarted, a one-flop MODE synchroniser, PRE missing, DONE one cycle early, SWAP one cycle short, an offset in the code, and either clock-switch enable on the wrong edge (a zero-width CLKA pulse). Letting the slow enable rise while the fast one is still on was not found, because it never overlapped in these switches.

## Failures met and fixed

**A short reset stopped CLKA for good in simulation.** With RST_N low for four CLK cycles at 125 kHz, or for two at 1 MHz, STEP did not rise twice in reset, so the sequencer's mode synchroniser and acknowledge were still unknown at the release. The divider then switched to the unknown acknowledge, both clock-switch enables fell to 0 through their default branch, and CLKA, STEP and the sequencer stopped with every output known and rst high. Silicon starts with a stale acknowledge instead, which switches the divider to the wrong rate for a few cycles after the release. Three changes in rtl/halis_ctrl.sv remove both effects:
- A flop `follow_mode`, set by RST_N, keeps the divider on MODE after the release until the synchronised acknowledge agrees with MODE. After a reset long enough for the acknowledge to follow MODE, the divider switches at the same point as before.
- The acknowledge is reloaded in every wait and output cycle, not only when the mode differs. Reloading an equal value changes nothing.
- The wait count is cleared by an `if` on the mode change rather than by a select. An unknown acknowledge at the first running edge makes the mode change unknown there, and a select then left the count unknown for good. The `if` counts on, which is one of the two outcomes that silicon can have.

The co-simulation library was rebuilt with `make logic`. A co-simulated conversion at +0.3 VR and tt on the schematic (`signoff sim` of the convert bench with `--schematic`) then gave code 1229, an error of 0 LSB13. Note that `make logic` overwrites the library in place, and an ngspice run that has it loaded then stops with a segmentation fault, so you should not rebuild it while a conversion runs.
