# Conversion testbenches

The conversion decks (convert, convert_slow, convert_ramp, supply, residue and power) share
benches/converter.spice, which holds the sources, the co-simulated controller and the converter. Each deck adds
its own input sources and analysis.

## Solver settings

converter.spice sets two options that every conversion deck inherits, and ngspice fixes a third.

| Setting | Value | ngspice's default | Effect |
|---|---|---|---|
| `chgtol` | 100 fC | 10 fC | minimum gates no longer force 20 ps steps at each clock edge |
| `xmu` | 0.3 | 0.5 | damps the trapezoidal rule's ringing on the logic nodes |
| trtol | 1 | 7 | lowered by ngspice in any deck with XSPICE devices |

ngspice lowers trtol from 7 to 1 in any deck that holds XSPICE devices (here the bridges and d_cosim), and
prints "Reducing trtol to 1 for xspice 'A' devices". Only the shell variable `xtrtol` can raise it again, and
`.option trtol` has no effect in these decks: a run with `.option trtol=7` gave the same time points as one with
`.option trtol=1`, to the last iteration. The comparator testbenches, which hold no XSPICE device, set
`trtol=1`, `chgtol=1e-13` and `xmu=0.3` themselves, so their decisions are taken at the conversion decks'
settings. xtrtol 5 would save 41% of the iterations, but it is not used, because one SAR decision then followed
the time step (see the failures below).

The step limit is 50 ns at 1 MHz (200 ns in convert_slow and 100 ns in power). Don't raise it at 1 MHz, because a
200 ns limit moved the residue of the tt conversion by 13 mV (table below).

## Accuracy check

A change of solver settings is judged on one tt conversion at +0.3 VR against a reference run with a 1 fC charge
floor, trtol 1 and a 10 ns step limit. The code must be the same, and the residue (`residue_mv`, the integrator
output that the SAR converts) must stay within 1.5 mV of the reference. The eight SAR decisions must also stay the
same when every step is at most 0.05 ns while the DAC switches and the comparator decides.

The fine-step run adds a PWL source on a node of its own (through 1 MOhm) with a corner every 0.08 ns in two
windows of each SAR cycle, 15 to 65 ns and 515 to 765 ns after the clock's rising edge. ngspice places a
breakpoint at each corner, which holds every step in those windows to 42 ps or less. The second window
holds the strobe (ph2 rises about 530 ns after the clock edge), and every change of d in the SAR cycles came 70 to
120 ns after the strobe.

## Run time

A conversion run spends about three quarters of its CPU time loading the device equations and most of the rest
factoring the matrix. In the tt run at the previous settings that was 257 s of load, 54 s of factoring and 19 s of
solving out of 346 s. Every transistor is evaluated at every Newton iteration, whether it switches or not, so the
cost of an iteration follows the device count.

| Cell | Transistors | Share of the device evaluations |
|---|---|---|
| sardac | 262 | 40% |
| intcap | 186 | 29% |
| clockgen | 72 | 11% |
| comparator | 72 | 11% |
| cmfb, ota and scbm | 60 | 9% |

Each transistor of the PDK adds five internal nodes to the matrix. Three are body nodes (the model has
rbodymod = 1), and two are drain and source nodes, because the netlists give nrd and nrs (0.29/W squares) and the
model has a sheet resistance. The matrix has 3644 equations, 2240 without the SAR DAC, and 2340 with
nrd = nrs = 0 on every device.

At the previous settings a tt run accepted about 180 time points a microsecond. About 70 of them fall within 10 ns
after a clock edge (the clock source's 2 ns ramp and the clock generator's first gates), and about 90 in the next
90 ns (the clock generator's delays, the phase drivers and the integrator's charge transfer). About 25 fall in
the rest of the two half-cycles, and 9 of those are set by the 50 ns step limit. A point takes about six Newton
iterations on average, counting the rejected ones (about one point in four).

### Measurements

Each row is one tt conversion at +0.3 VR on the schematic. The runs were made by hand from the run.sp and
cells.spice that `signoff sim signoff/halis.toml convert --corner tt` wrote, with signoff's start-up file and
`rusage all`. Five to seven other simulations were running on the machine, and the same deck took 291 to 345 s in
three runs, so compare the iterations rather than the CPU times.

| Setting | Accepted points | Rejected points | Newton iterations | CPU (s) | Residue (mV) | Code | SAR byte |
|---|---|---|---|---|---|---|---|
| reference (1 fC, 10 ns step, trtol 1) | 67699 | 25823 | 332459 | 1317 | -301.71 | 1230 | 00110011 |
| previous decks (100 fC, 50 ns step, trtol 1) | 15092 | 4893 | 116997 | 302 | -300.46 | 1230 | 00110011 |
| previous decks with `.option trtol=7` | 15092 | 4893 | 116997 | 307 | -300.46 | 1230 | 00110011 |
| xtrtol 3 | 11017 | 2892 | 80334 | 269 | -301.17 | 1230 | 00110011 |
| xtrtol 5 | 8992 | 2221 | 68518 | 199 | -301.21 | 1230 | 00110011 |
| xtrtol 7 | 7668 | 1785 | 66306 | 291 | -297.38 | 1228 | 00110101 |
| xtrtol 3 and a 200 ns step | 10646 | 2892 | 78889 | 291 | -288.11 | 1227 | 00110101 |
| previous decks, fine steps around the SAR decisions | 146101 | 4592 | 385257 | 1464 | -300.80 | 1230 | 00110011 |
| xtrtol 5, fine steps around the SAR decisions | 140498 | 2120 | 341134 | 1271 | -300.99 | 1231 | 00110001 |

At xtrtol 5 the residue stays within 0.5 mV of the reference, with 41% fewer iterations than the previous decks.
With steps of 42 ps or less around the SAR decisions, though, the seventh decision changed and the code moved by
1 LSB13, so the decision check is not met, and the decks stay at trtol 1 (see the failures below). At xtrtol 7 the
residue moved by 4.3 mV and two SAR decisions changed with it. The SAR byte is the DAC word just before DONE, before
the last decision is applied. These runs were made before the decks took `xmu=0.3`, which costs 9% more
iterations (127148 against 117327 for the same conversion, comparator note).

Shorter runs of 8 us (reset and bias start, previous settings) compared the cost of one iteration. Their CPU times
scattered by up to 1.5 times under the machine's load, so the figures below show a direction only.

| Variant | Equations | Newton iterations | Load (ms an iteration) | Factor and solve (ms an iteration) |
|---|---|---|---|---|
| as built, `rshunt=1e12` | 3644 | 9545 | 2.6 | 0.77 |
| SAR DAC removed (top plates to vcm through 1 MOhm) | 2240 | 9456 | 1.9 | 0.48 |
| comparator removed | 3252 | 10196 | 1.8 | 0.59 |
| nrd = nrs = 0 on every transistor | 2340 | 10168 | 2.3 | 0.46 |
| `.option bypass=1` | 3644 | 10698 | 1.9 | 0.85 |

Neither of the last two was applied. nrd = nrs = 0 belongs in the cells' netlists and removes the source and
drain resistance of every device (about 0.25 to 0.4 kOhm for a minimum device). It cut the factor and solve time
of an iteration by about 40%, about a tenth of the whole, but its effect on the residue was not measured. Device
bypass skips devices whose terminal voltages have not moved, but it changes the results. With the previous
comparator the residue moved by 5.5 mV under bypass.

The 100 fC charge floor comes from an earlier study with the previous comparator (schematic, 87 us). Raising
chgtol from 10 fC to 100 fC with a 50 ns step limit cut the iterations from 216056 to 126940, and the residue stayed
within 1.1 mV of a 1 fC run. A 1 pC floor moved the residue by 4 to 5 mV with the step limit.

### Bias wait

After reset the controller waits 32 STEP cycles before the first conversion, and every conversion deck simulates
that wait (about 35 us of an 83 us run). A deck can't start past the wait by itself. The wait counter lives in the
co-simulated controller, which starts from reset at time 0 and counts the STEP edges of the transistor clock
generator, and no `.ic` or `.nodeset` reaches it. An `.ic` taken from a settled run would start the analog blocks
settled, but the controller would still wait 32 cycles. The values would also have to be stored for every corner
and mismatch seed, and benches share no results under sign-off.

The operating point at time 0 is a poor start for the bias, because the clock is not yet running. ib_ota sits at
194 mV and reaches its settled 569 mV by about 12 us, and the CMFB's cmc settles by 16 us, in line with the bias
note's start_dc_us (11 to 14 us). Two controller builds with a shorter wait were run to see what a shorter wait
would leave out.

| Wait | Accepted points | Newton iterations | CPU (s) | Residue (mV) | Code | SAR byte |
|---|---|---|---|---|---|---|
| 1 cycle, trtol 1 | 9578 | 72855 | 382 | -303.48 | 1230 | 00110011 |
| 16 cycles, xtrtol 5 | 7293 | 55636 | 195 | -298.84 | 1229 | 00110011 |

A one-cycle wait starts the conversion with the bias still settling, and it moved the residue by 3.0 mV against
the same settings with the full wait. A 16-cycle wait, longer than the bias start at every corner, saved 19% of the
iterations but still moved the residue by 2.4 mV and changed the last SAR decision. Other state also settles
during the wait, for example the SAR top plates, which drifted by 0.3 mV between 8 and 35 us. The decks therefore
keep the product's 32 cycles. A shorter wait would also need a wait parameter on the controller and a second
co-simulation build, a deck run with that build would no longer show that the product's wait is long enough, and
convert_ramp would be the only deck left to check the reset and the wait.

### Sign-off time

The whole sign-off makes about 70 conversion-lengths of transistor runs, and at the decks' settings it needs more
than the 180 core-minutes that CI may take, so that item stays in signoff/pending. A tt conversion took 5 to 7
minutes of CPU with five to eight other runs beside it, so the aim of 150 s alone (with the integrator extracted)
is not met either. The measured time of the last whole run is in the README.

## Input sweep

`make sweep` converts the whole input range at tt, or at the corner named by `SWEEP_CORNER` (steps of 0.1 VR, and
of 0.01 VR from 0.9 to 1 VR at both ends, 39 inputs).

With the OTA's bias-tracking nulling element, `make sweep SWEEP_JOBS=6` at tt (OTA and CMFB extracted) gave an
error of 0 to 3 LSB13 at every input: 3 from -0.96 to -0.94 VR, 2 elsewhere from -1 to -0.6 VR and at +0.94 and
+0.95 VR, 0 from +0.1 to +0.5 VR and 1 at the rest. The runs below were made with the earlier OTA, and the sweeps
at ss_cold and ff_hot have not been rerun with the current one. The fine steps at both ends were run first, with `signoff sim` of convert at tt on the schematic (shared
comparator, `xmu=0.3`, before the extracted OTA and CMFB were taken into the converter), two runs at a time.

| Inputs | Error (LSB13) |
|---|---|
| +0.90 to +0.99 VR | 0 or +1 at each of the ten |
| +1.00 VR | -1 (code 4095, the top code) |
| -0.90 to -0.99 VR | 0 or +1 at each of the ten |
| -1.00 VR | +1 (code -4095) |

No input near either end repeats the 51 LSB13 miss that the previous comparator gave between +0.9 and +1 VR, and
the project row static_error_fullscale keeps +0.95 VR in every sign-off run.

The coarse steps from -0.8 to +0.8 VR were run later, in one `signoff sim` of convert at tt with the inputs of
`make sweep`, six runs at a time, on the drawn schematics with the OTA and CMFB extracted. Every error was 0 to
2 LSB13: +1 or +2 at the negative inputs (a code above the ideal), 0 from 0 to +0.5 VR, and -1 from +0.6 to
+0.8 VR.

At ss_cold and ff_hot, the steps of 0.1 VR that CI does not already convert (from -0.9 to +0.9 VR, less -0.7,
-0.2, +0.3 and +0.8) were run the same way, eight runs at a time (`make sweep SWEEP_CORNER=...` runs the whole set
of inputs). Every error was within 2 LSB13: 0 or +1 at ss_cold, and -1 to +2 at ff_hot, where -0.6 and -0.9 VR
gave +2. The fine steps near the ends were run at tt only.

## Conversion after a mode change

`make convert-after-mode-change` (signoff/mode/mode_change.toml, outside CI) starts the converter at 125 kHz, drops
MODE 25 slow cycles into the bias wait, when the bias has settled at its slow level, and converts the first
conversion at 1 MHz after the new 32-cycle wait. Its row holds that code to 16 LSB13. At +0.8 VR, in `signoff sim`
runs of this bench on the schematic with the OTA and CMFB extracted, the code was 3276 at tt and ff_hot (1 LSB13
from its ideal value) and 3277 at ss_cold, where the bias is slowest (0 LSB13). With the OTA's bias-tracking nulling
element, `signoff run signoff/mode/mode_change.toml -j 3` gave 1 LSB13 at all three corners. The first transient of 292 us ended
before DONE, because the acknowledge takes two slow STEP cycles to reach the sequencer; it now runs to 340 us. CI
does not run this bench, for its cost.

## Failures met and fixed

**Decisions that depended on the time step.** With `tran 10n` a latch of the first comparator could regenerate
inside one time step, so ngspice picked its final state. Codes at tt were off by up to 205 LSB13, and the same
deck with a 50 ns step gave another code. converter.spice then set `.option trtol=1`, but that line never took
effect, because ngspice already runs these decks at trtol 1 for their XSPICE devices (see Solver settings). The
codes were fixed by the shared comparator (see the comparator note), whose regeneration takes longer than the
decks' steps and whose decisions are checked against a 0.05 ns step.

**The mismatch row could not be judged.** In the first whole sign-off run the three mismatch seeds gave the same
code at +0.3 VR, so `signoff` could not see the mismatch act and reported an error. A code is a count, and a small
mismatch moves it by less than one LSB. The convert deck now also prints the residue voltage that the SAR converts
(`residue_mv`), an analog quantity that every seed moves.

**Hand runs disagreed with sign-off.** A deck copied from run.sp and run by hand gave a residue 5.7 mV away from
the same deck under `signoff sim`, and another code. signoff starts ngspice with its own start-up file, which sets
`ngbehavior=hsa`. You should run hand copies with `SPICE_USERINIT_DIR` set to the build/signoff/FOLDER/spice
folder that holds that file, and check that the log prints "Compatibility modes selected: hs a".

**A SAR decision follows the time step (open).** In the tt conversion at +0.3 VR the seventh SAR decision (strobe
at 78.53 us) sees the top plates about 2.5 mV apart (xtrtol 5 run, n side higher). In every run at the converter's
steps (the reference, the previous decks, xtrtol 3 and 5) it gave the same decision, and where d was recorded it
fell 106 to 128 ns after the strobe. With xtrtol 5 and steps of 42 ps or less around the strobe, d stayed high
until the next strobe, so the latch decided the other way or did not resolve, and the code came out 1231 instead
of 1230. The input is five times the 0.5 mV that the comparator step bench holds to the step, so this is a race in
the comparator and not a tie. The previous decks with the same fine windows kept all eight decisions (code 1230,
d fell 102 ns after that strobe), so at this input the race shows at xtrtol 5 and not at trtol 1. The decks
therefore stay at trtol 1. The fine-step runs were made before the decks took `xmu=0.3`, and the race was not traced
further. The comparator's own nodes (di1, di2, o1, o2, q) and the top plates at that strobe should be recorded in
both fine-step runs.
