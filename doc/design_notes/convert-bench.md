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
