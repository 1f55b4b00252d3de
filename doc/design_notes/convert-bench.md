# Conversion testbenches

The conversion decks (convert, convert_slow, supply, residue and power) share benches/converter.spice, which holds
the sources, the co-simulated controller and the converter. Each deck adds its own input sources and analysis.

## Failures met and fixed

**Decisions that depended on the time step.** With `tran 10n` and ngspice's default truncation-error tolerance,
a latch could regenerate inside one time step, so ngspice picked its final state. Together with the first
comparator's slow preamplifier (see the comparator note), codes at tt were off by up to 205 LSB13, and the same
deck with a 50 ns step gave another code. converter.spice now sets `.option trtol=1`, which keeps each
regeneration inside the error control. With that and the new comparator the four tt inputs converted within
5 LSB13, at about the same CPU time.

**The mismatch row could not be judged.** In the first whole sign-off run the three mismatch seeds gave the same
code at +0.3 VR, so `signoff` could not see the mismatch act and reported an error. A code is a count, and a small
mismatch moves it by less than one LSB. The convert deck now also prints the residue voltage that the SAR converts
(`residue_mv`), an analog quantity that every seed moves.

## Run time

A conversion run spends most of its time in device evaluation, about 2 ms for each Newton iteration over the
672 transistors (each BSIM4 device of the kit carries five internal nodes, so the matrix has 3755 equations).
A record of accepted time points shows where the iterations go: at ngspice's defaults there were about 420 points
in every microsecond, of which 100 came from the 10 ns step limit and the rest from eight clusters a cycle, one at
each clock edge, of 20 ps steps for about a nanosecond while the clock generator and the switch drivers change
state. Those steps are set by the truncation-error check, whose charge floor (chgtol, 10 fC at the default) is
far above every minimum gate's own charge. The tolerance for trtol, the Newton limits and the tolerances abstol
and vntol did not change the counts at all, and neither did slower edges on the controller's outputs.

The runs below were made outside sign-off on one tt conversion at +0.3 VR (schematic, 87 us, the previous
comparator), with rusage counts from ngspice.

| Setting | Accepted points | Rejected points | Newton iterations | Residue (mV) | Code error (LSB13) |
|---|---|---|---|---|---|
| defaults (chgtol 10 fC, 10 ns step) | 36701 | 12123 | 216056 | -293.74 | -1 |
| chgtol 1 fC | 66165 | 24744 | 319281 | -294.59 | -1 |
| chgtol 100 fC | 20887 | 4965 | 142050 | -295.71 | -21 |
| chgtol 100 fC, 50 ns step | 15511 | 5152 | 126940 | -295.58 | -1 |
| chgtol 1 pC | 13312 | 1319 | 77591 | -289.34 | -3 |
| chgtol 1 pC, 50 ns step | 7677 | 1493 | 61523 | -298.12 | -15 |
| device bypass | 35663 | 11517 | 207158 | -288.24 | -3 |

At a 1 pC floor the integrator's own charges fall under it, and the residue moves by 4 to 5 mV with the step limit,
so that setting was not kept. At 100 fC the residue stays within 1.1 mV of the 1 fC run with either step limit, and
the conversion decks now use it with a 50 ns step limit (200 ns at 125 kHz), which needs 41% fewer iterations.

The code errors in the last column moved while the residue did not, so the SAR decisions of the previous
comparator depended on the time step (its strobed latch regenerated inside one step). The same fault showed in
a supply-bench run at ss_cold, whose first conversion was 143 LSB13 off with the new settings. It is the reason
for the shared comparator that replaced it (see the comparator note), whose decisions must not change between
the converter's settings and a 0.05 ns step.
