# Comparator

One latched comparator with an SR latch serves both stages of the converter. Transmission gates put either the
integrator outputs (inp, inn, while sel is low) or the SAR top plates (dacp, dacn, while sel is high) on one input
pair. The strobe is ph1 while sel is low and ph2 while sel is high. sel changes only at STEP, while both phases are
low, so no gate moves while the top plates float. The drawing is cells/comparator.sch, and its picture is
doc/img/comparator_sch.png (`make schematic-images`).

![Comparator schematic](../img/comparator_sch.png)

## Operation

While the strobe is low, weak PMOS devices hold the first-stage drains (di1, di2) at vdd, and the latch outputs
(o1, o2) are held low. When the strobe rises, the NMOS pair draws a tail current of sixteen times ib (1.6 uA at
1 MHz, 0.2 uA at 125 kHz) and integrates the input difference on the two drains, so the drain that falls first is on
the side of the higher input. The tail follows ib, and so the decision time follows the clock.

Each drain drives an inverter of the latch. Its PMOS input takes its current from one long PMOS that limits the latch
to about 1 uA, and its NMOS is a weak, long hold device, so each inverter switches when its drain has fallen to
about 0.3 to 0.5 V. The inverter outputs are cross-coupled: a PMOS in series with each input cuts the losing side,
and an NMOS holds it low. The PMOS inputs are off while the drains sit at vdd, so the latch draws nothing before the
decision, and both stages start every decision from the same reset state.

The latch sets and resets a NOR SR latch through set = NOR(o2, not o1) and reset = NOR(o1, not o2). The NOR
threshold lies below the inverter threshold, so set and reset are never high together. A latch that has not
resolved leaves both low, and d keeps its last value. The output drivers are NOR gates, d = NOR(qn, not q) and
db = NOR(q, not qn), so d rises only after q has risen and db falls as soon as q rises. d and db are therefore never
high together, and d moves only to a decided value. Each driver takes about 60 fF (switch drivers and the bridge).

d is high when the selected p input is above the n input.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.65 to 1.95 V |
| inp, inn | in | integrator outputs, compared at ph1 rising while sel is low |
| dacp, dacn | in | SAR top plates, compared at ph2 rising while sel is high |
| sel | in | input and strobe select, changed only at STEP |
| ph1, ph2 | in | non-overlapping phases from the clock generator |
| ib | in | bias current from the SCBM, 100 nA at 1 MHz, 12.5 nA at 125 kHz |
| d, db | out | decision and its complement, held from one decision to the next |

## Sizing

| Device | Size | Reason |
|---|---|---|
| input pair XMin1, XMin2 | 10 um by 1 um, two fingers | 10 um2 each, about 1.5 mV of pair sigma from threshold alone, because a larger pair loads the integrator outputs (see the failures) |
| tail XMtail | 32 um by 2 um | sixteen times the bias diode (4 um by 4 um) |
| tail switch XMtsw | 1 um by 0.15 um, above the mirror | the mirror's source never moves, so the strobe does not kick ib |
| drain resets XMrs1, XMrs2 | 0.42 um by 0.5 um | weak, so the strobe edge lifts the drains and the latch little |
| latch limiter XMlt | 1 um by 12 um, gate at vss | about 1 uA |
| output capacitors XCo1, XCo2 | 5 um by 5 um MIM | about 50 fF, so regeneration is slower than the 10 ns step of the conversion decks |
| latch inputs XMli1, XMli2 | 3 um by 1.5 um PMOS | their mismatch reaches the input divided by the first-stage gain of about 27 |
| holds XMlh1, XMlh2 | 0.42 um by 8 um | weak, so each inverter switches late in the integration, after a gain of about 27 |
| cross-coupled XMlp, XMln | 1 um by 1 um | 1 um2 each, below 0.01 mV of input offset per 5 mV of threshold |
| output clears XMlr1, XMlr2 | 0.42 um by 0.15 um, gate strn | clear o1 and o2 before the drains rise and lift them above vdd |
| input gates | 2 um N and 2 um P, L = 0.15 um | conduct over the whole integrator swing |
| SR latch | L = 1 um | its nodes carry charge of their own, see the step failure below |

## Results

All figures are from the schematic (device netlist with the kit symbols' junction areas and estimated wire loads,
no layout). They come from these runs of this change:

- `signoff sim signoff/halis.toml comparator --corner tt,ss_cold,ff_hot` (folder build/signoff/cmp_main)
- `signoff sim signoff/halis.toml comparator_step --corner tt,ss_cold,ff_hot`
- `signoff run signoff/offset/offset.toml -j 1 --out build/signoff/comparator_offset` (the command of
  `make comparator-offset` with one job), 30 mismatch seeds at tt, with the 10 um2 pair
- `signoff sim signoff/halis.toml sar_dac --corner tt` (folder build/signoff/wt_cross_sar_dac), with the 10 um2 pair
- `signoff sim signoff/halis.toml comparator_noise --corner tt`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| int_wrong_decisions, moving integrator output, 16 strobes at 1 MHz and 4 at 125 kHz | 0 | 0 | 0 |
| glitches of d and db, nine comparators | 0 | 0 | 0 |
| small_wrong_decisions, plus and minus 0.5 mV in both modes | 0 | 0 | 0 |
| weak_levels, d not at a full level at STEP, 0 V to 0.5 mV in both modes | 0 | 0 | 0 |
| decisions at 0 V and plus and minus 3 uV that follow the step, 10 ns against 0.05 ns, of 10 | 4 | 1 | 3 |
| offset_mv, systematic, either input | 0.00 | 0.00 | 0.00 |
| sar_offset_spread_mv, integrator held at -VR, 0 and +VR | 0.00 | 0.00 | 0.00 |
| delay_ns, top plates, 1 mV after 200 mV of the other sign, 125 kHz | 590 | 666 | 563 |
| kick_mv, one floating top plate, common mode during the decision | 177 | 167 | 199 |
| kick_diff_mv, differential, during the decision | 0.072 | 0.072 | 0.071 |
| kick_left_uv, differential charge left on floating top plates after eight decisions | 182 | 223 | 80 |
| kick_left_cm_mv, common mode left after eight decisions | -13.2 | -12.5 | -13.0 |
| power_int_uw, 1 MHz, sel low | 1.87 | 1.38 | 3.40 |
| power_dac_uw, 1 MHz, sel high | 1.66 | 1.22 | 3.17 |

The offsets are found from ramps of 0.24 mV a strobe, so a systematic offset and a spread below that step read as
zero. Every bench feeds the top plates through a switch that closes during ph1 and opens before ph2, so they float
through the decision as in the SAR.

**Random offset.** Over 30 mismatch seeds at tt with the 10 um2 pair (`make comparator-offset`) the top-plate
offset has a mean of -0.07 mV and a sigma of 1.30 mV, so the 3-sigma band runs from -3.95 to +3.82 mV. That misses
row comparator_offset_3sigma of signoff/offset/offset.toml (at most 3.35 mV), which `make comparator-offset` runs
outside CI because its 30 runs cost more than CI can give. The sar_dac testbench with this pair gives a DAC gain of
0.870 and one SAR LSB of 3.40 mV at the top plates, so the 3-sigma offset is 1.16 LSB against the budget of one LSB.
The 40 um2 pair gave a sigma of 0.96 mV (3-sigma band -2.77 to +3.01 mV), so a quarter of the area raised the sigma
by only 35%, less than the kit's threshold coefficient predicts for the pair alone (0.75 mV at 40 um2, about 1.5 mV
at 10 um2). A sigma from 30 seeds is itself uncertain by about 13%. A 5 mV threshold step on one latch input or one hold moves the offset by
0.18 mV, and on one cross-coupled device by under 0.01 mV (single-device steps in the offset testbench, 40 um2
pair). The 30 runs took 310 s of one core.

**Noise (estimate).** At tt and 1 MHz the drains fall by 0.8 V within 44 ns of the strobe, which is taken as the
integration time, though the latch switches later. The input pair held at its integration bias has an
input-referred density of 49 nV per root Hz at 10 MHz (`.noise` of a copy of the pair in comparator_noise).
Averaged over the integration time, that gives 0.16 mV rms at the input, against the 0.4 mV budget. This is an
estimate: ngspice devices are silent in a transient, and the latch's own noise, divided by the first-stage gain, is
left out.

**Power.** The two first-stage drains swing fully every cycle into about 80 fF each (estimated from the device
sizes), which costs about 0.5 uW at 1 MHz, and the bias diode takes 0.18 uW. The latch inverters conduct while
their inputs cross the threshold, the 50 fF latch capacitors add about 0.2 uW (estimate), and the logic and strobe
make up the rest. The result is 1.7 to 1.9 uW at tt against the 0.3 uW planned, and 3.4 uW at ff_hot.

## Conversions with this cell

`signoff sim signoff/halis.toml convert --corner tt --samples 0 --at vin_vr=0.3` stopped at the bench's 9-minute
limit. The same deck, run by hand in its folder with signoff's start-up file, took 1000 s of one core and converted
+0.3 VR to code 1232 against 1229 (+3 LSB13), with a residue of -311.5 mV. The earlier cell, run beside it on the
same machine, took 817 s and gave 1228 (-1 LSB13) with a residue of -293.7 mV. The new cell makes a conversion about
22% slower, and on this machine even the earlier cell no longer fits the 9-minute limit.

`signoff sim signoff/halis.toml residue --corner tt --at vin_vr=0.5031` stopped at its 12-minute limit as well.
Run by hand in the same way (1445 s), the second conversion gave 2062 against 2061 (+1 LSB13), where the sign-off
run of the earlier cell recorded 13 LSB13 at this input.

With the conversion decks' later settings (100 fC charge floor, 50 ns step limit, reset released at 5 us), a run
of `.ci/run` on a clean clone of this change was stopped after its first eight conversion runs, for time. Those
runs converted the four specified inputs within 4 LSB13 at tt (+3, +3, +1 and -4 LSB13 at -0.7, -0.2, +0.3 and
+0.8 VR) and at ss_cold (+3, +2, 0 and -4 LSB13), from the schematic. Each took about 12.5 minutes of one core
with eight runs side by side.

## Failures found and fixed

**Integrator outputs loaded by the input pair.** With a 20 um by 2 um pair (40 um2 a side), the gates hung on the
integrator outputs through the input gates while sel is low, and the step testbench missed settle_error_pct:
0.37% at tt and 0.22% at ff_hot at 1 MHz, 0.12% at ss_cold at 1 MHz and 1.4% at ff_hot at 125 kHz. The pair is now
10 um by 1 um, and the same testbench gives 0.087% at tt at 1 MHz and 0.013 to 0.056% at ss_cold and ff_hot in both
modes (`signoff sim` of step on the schematic). The systematic offsets in the table above were taken with the larger
pair and have not been run again. The 30-seed offset with the smaller pair is in the results (sigma 1.30 mV against
0.96 mV), and it misses its row.

With the 10 um2 pair the comparator testbench at ff_hot first lost its 125 kHz delay figure: the top plates' -1 mV
after +200 mV of the other sign was not decided within three strobes. That was the integration rule and not the
pair (see the failures below), and with `xmu=0.3` the testbench gives 0 wrong decisions and 0 glitches at all three
corners (`signoff sim` of comparator at each corner). A pair of 14 um by 1.5 um (21 um2) gave 0.015% and 0.011% on
the step at 1 MHz, but 1.5% at tt at 125 kHz, so the 10 um2 pair stays.

**Crowbar current of the first double tail.** The first version had NMOS latch inputs that held the outputs low
and a strobed PMOS latch tail. While the drains fell, 5.4 uA ran through tail and inputs for 300 ns, so the cell
drew 3.8 uW at 1 MHz, and decisions came 300 to 430 ns after the strobe. The latch inputs became PMOS devices that
are off while the drains sit at vdd.

**Strobe kicked the bias.** With the strobe switch below the tail mirror, the mirror's source fell by 0.8 V at each
strobe and pulled ib down through 260 fF of gate capacitance. The tail carried 40% of its current, and integration
began 80 ns late. The switch now sits above the mirror.

**Runaway node under a long, narrow PMOS.** A PMOS of W = 0.42 um, L = 8 um, and later 1 um by 12 um, feeding the
latch through a strobe switch left a node of under 0.5 fF between them. In the kit's model that node ran to -8 V
and, in a 0.1 ns run, to -27 V at the strobe edge, which no circuit can do. The limiter now feeds the latch inputs
directly, with its gate at vss, because the inputs are off while the strobe is low.

**Offset of the cross-coupled PMOS.** In the double tail with a cross-coupled PMOS pair carrying the latch current,
5 mV of threshold on one PMOS moved the input offset by 0.9 to 1.6 mV, and 30 seeds gave a sigma of 1.67 mV
(3 sigma of 5.0 mV). The decision was made while the PMOS pair set the current and the drains' holds had little
gain left. The inverter latch moves the offset by 0.18 mV for the same step, and with the pair grown from 24 to
40 um2 the sigma is 0.96 mV.

**Decisions and the SR latch followed the solver.** At the conversion decks' 10 ns step with `trtol=1`, the SR latch
flipped with neither set nor reset asserted while the regenerative latch sat near balance (0 V, 3 uV), and d glitched
for about 10 ns. This happened with the trapezoidal rule and with Gear integration alike, and decisions at plus and
minus 3 uV came out differently at 10 ns and at 1 ns. `reltol=1e-4` cured both, but a conversion at tt then ran
past 15 minutes, so the decks keep their settings and the circuit was changed instead. The SR latch uses L = 1 um
devices, whose nodes carry charge of their own, and a 5 um by 5 um MIM capacitor (about 50 fF) on each latch output
slows the regeneration below the step. With both, no glitch is left at any corner, and every decision at 0.5 mV is
the same at 10 ns and at 0.05 ns. Decisions at 0 V and at plus and minus 3 uV still differ in 1 to 4 of the 10 cases
at each corner (comparator_step, see the open items).

**Latch states that the trapezoidal rule made up.** The comparator testbench at ff_hot gave no delay figure in a
CI run, because the 125 kHz top-plate case (-1 mV after +200 mV) never moved d. A record of that run (`signoff sim`
of comparator at ff_hot, the same deck rerun with the signoff start-up file) shows the regenerating latch with o2
110 mV ahead of o1 at 28.38 us, and o1 100 mV ahead one 50 ns step later, with the input unchanged. In a deck of that
case alone the SR latch changed state 35 ns before reset rose, with set and reset both at 0 V. With the charge floor
back at 10 fC the SR latch still flipped with both inputs low, at a tie input at tt (29.29 us), and d glitched at
every corner (6, 4 and 2 counts at tt, ss_cold and ff_hot). At each of these points the latch nodes rang from step
to step by 10 to 40 mV, which is the trapezoidal rule's own undamped ringing on stiff nodes: each solution carries
the capacitor currents of the step before. Both Gear integration and the trapezoidal rule with `xmu=0.3` (part
backward Euler) removed every wrong decision and glitch at all three corners, and comparator_step kept 0
step-dependent decisions at 0.5 mV. On a tt conversion at +0.3 VR the costs were 159,021 Newton iterations with Gear
and 127,148 with `xmu=0.3`, against 117,327 for the pure rule, with the same code within 1 LSB13 and the residue
within 0.8 mV. The conversion decks and both comparator testbenches now use `xmu=0.3` with the 100 fC floor. This treats the
symptom rather than the cause: the SR latch's nodes hold less charge than the 100 fC floor, so the truncation
check can't see them change state. At the ff_rc_high crossing the latch still lost its state once within a 49 ns
step (crossings note, listed).

**Latch lifted above vdd.** When the drains were reset, their gate coupling through the latch inputs and holds
lifted the winning output and the limiter node to 2.4 V. The outputs are now cleared by small NMOS devices on strn,
which act as soon as the strobe falls, and in a 30 us run of one comparator at tt the highest node stays at 1.80 V.

## Open items

The comparator's 3-sigma offset with the 10 um2 pair is 3.95 mV on its far side, 1.16 SAR LSB against the budget
of one LSB and over the 3.35 mV of row comparator_offset_3sigma. The pair can't grow, because the integrator's
settling limits it (21 um2 missed the step at 125 kHz), so the offset has to come down elsewhere in the cell, or
the budget has to move. The sar_dac testbench with this pair (221 s of one core at tt) gives a DAC
gain of 0.870 (0.745 with the 40 um2 pair, 0.857 with the earlier cell), one SAR LSB of 3.40 mV at the top plates, a
DNL of 0.023 LSB, an offset of -0.007 LSB and decisions_ok = 1. The figures of the DAC note are still those of the
earlier cell.

At the conversion decks' settings, decisions at 0 V and at plus and minus 3 uV follow the step (4, 1 and 3 of 10
at tt, ss_cold and ff_hot at a 10 ns step, and 4 of 10 at tt with the later 100 fC charge floor and 50 ns step limit).
Row comparator_step_decisions therefore counts the decisions at plus and minus 0.5 mV, which never follow the step,
and the bench prints the ties apart. 3 uV makes about
80 uV between the drains, less than the solver's tolerance of about 1.8 mV at 1.8 V, and `reltol=1e-4`, which
made them agree, slows a conversion past 15 minutes. Such inputs lie within 0.03 LSB13 of a code edge.

The first stage discharges fully in every decision, so a floating top plate moves by up to 200 mV in common mode
while the strobe is high. The charge returns at reset, leaving 80 to 223 uV differential (at most 0.07 SAR LSB)
after eight decisions. Stopping the tail once the latch has decided would cut the common-mode kick.

The comparator noise is not yet in a model SNDR, because the model is not built.

At the crossing corner ff_rc_high (ff, 1.95 V, 70 C, capacitors high) the comparator bench counts 2 glitches: the SR
latch of comparator K lost its state within one 49 ns solver step, with set and reset both low, and a 10 ns step
limit removes them. The L = 1 um SR latch and the 50 fF latch capacitors no longer hold the state through such a
step there (crossings note).

Mismatch is simulated at tt only.

The earlier cell held two comparators that shared only the SR latch, a dynamic latch on the integrator outputs and
a static preamplifier with a PMOS-input latch on the top plates. Its failures (a preamplifier memory of 1 to 2 us,
an idle pair loading the preamplifier, latch inputs starved at 0.2 uA) went with it.
