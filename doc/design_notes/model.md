# Real-number model

`rtl/halis_model.sv` is a SystemVerilog model of the analog top (clock generator, integrator, SAR DAC and
comparator) with the same digital ports as the `halis` subcircuit. The unchanged controller `rtl/halis_ctrl.sv`
drives it in `benches/model_tb.sv` exactly as the co-simulated controller drives the transistors, and the testbench
runs in Icarus Verilog (`iverilog -g2012`, `vvp`). Voltages in the model are taken against VCM.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| clka, rst, inv[2:0], swap, half, ref_en, sel, pre, smp, b[7:0] | input | logic | as on the analog top |
| vin | input | real | differential input VINP - VINN (V) |
| vr | input | real | differential reference VRP - VRN (V) |
| step, d | output | logic | as on the analog top |

## Clock generator and decisions

The model makes PH1, PH2 and STEP from CLKA with the tt gaps of the clock generator note. On a rising CLKA, PH2
falls, STEP rises 16.4 ns later and PH1 rises at 56.4 ns. On a falling CLKA, PH1 and STEP fall and PH2 rises
28.2 ns later. The controller therefore changes its outputs while both phases are low.

With sel low, the comparator decides at PH1 rising on the integrator output held from the last PH2, and d sets the
reference of the PH2 that follows in the same cycle. With sel high, it decides at PH2 rising on the DAC's top
plates. The controller counts that d at the next STEP. d is high when the comparator's input exceeds
`comparator_offset`.

## Integrator

Each summing node is treated as an island of charge that holds C3 to its own output and csum to VCM. Whenever a
switch joins another capacitor to the island (C5 in an integration step, the opposite side's C4 in inv2), the model
settles the network with three conditions: the island's charge is conserved, the CMFB holds outp = -outn, and the
OTA sets Vo = -A (sump - sumn - Vos). The common mode of the summing nodes floats. The finite gain therefore leaves
both the leak and the gain error of each step, with the feedback factor set by C3, C5 and csum, and the p and n
capacitors may differ.

| Event | Action |
|---|---|
| PH1 rising, rst or inv1 | SR closes: each output joins its summing node, Vo = A Vos / (1 + A) |
| PH1 rising, inv0 | C4 cleared |
| PH1 falling | C5 holds Vin/2 (-Vin/2 with swap, 0 with half) on each side, plus kT/C |
| PH1 falling, smp | the DAC holds Vo |
| PH2 rising, ref_en | C5 moves to the reference that d selects (plus kT/C) and onto the summing node |
| PH2 rising, inv0 | C4 takes each output's charge with its summing plate at VCM |
| PH2 rising, inv2 | each C4 gives its charge to the opposite summing node |

The OTA noise (`ota_noise`) is added to the offset in every settling of an integration or inversion step, and the
comparator noise to every decision. Both kT/C draws of C5 (sampling and transfer) use `temperature`. Every draw
comes from one `$dist_normal` sequence whose seed is `+model_seed` (default 1), so a run repeats exactly.

## SAR DAC

The differential top-plate voltage is

    topp - topn = sum over bits of (w_p,i + w_n,i)/2 (+VR if b_i is high, else -VR) - w_dummy VR - dac_gain Vo

where the dummy's weight is what the eight bit weights leave of `dac_gain` on each side. With the ideal weights
(2^i/256 times the gain) this is the DAC note's k (R VR/128 - Vo). The top-plate parasitic, the bridge error and
the unit mismatch enter through the weights.

## Parameters

The model reads a text file given by `+model_params=PATH`, with one `name = value` a line in SI units and `#`
comments. Every name below must appear once. A missing, repeated or unknown name, or a value that does not parse,
stops the run with a non-zero exit.

| Name | Unit | Meaning |
|---|---|---|
| ota_gain | V/V | OTA DC differential gain at the run's clock |
| ota_offset | V | OTA offset, input-referred, signed |
| ota_noise | V rms | OTA noise, input-referred, per integration sample |
| comparator_offset | V | comparator trip point at its input, signed |
| comparator_noise | V rms | comparator noise at its input |
| c3p, c3n, c4p, c4n, c5p, c5n | F | integrator capacitors |
| csum | F | parasitic at each summing node |
| dac_weight_p_0 to dac_weight_p_7, dac_weight_n_0 to dac_weight_n_7 | | share of each bit's bottom-plate swing at the comparator's top plate, LSB first |
| dac_gain | | share of the sampled residue at the top plates |
| temperature | K | for kT/C (0 turns it off) |

`tests/cases/model_params_ideal.txt` is the ideal set (gain 1e12, no offsets or noise, exact ratios).
`tests/cases/model_params_tt.txt` is a hand-written set of plausible tt values and is no simulation result.

## Parameters from block runs

The model bench (`benches/model.py --blocks`, bench `model` of `signoff/halis.toml`) takes its parameters from
block runs at the run's corner and mismatch seed, through signoff's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`
(`halis/blocks.py`), and writes one file for 1 MHz and one for 125 kHz (`block_params.txt`,
`block_params_slow.txt`). The agreement bench (`python3 -m halis.agree`) makes the same block runs before its
transistor conversion.

| Parameter | Block run |
|---|---|
| ota_gain, ota_offset | extracted OTA in the loop of `benches/model/ota.sp`: outputs fed back crosswise through 1 GH, the CM held by a behavioural loop, 1 pF on each output, bias of 250 nA (1 MHz) or 31.25 nA (125 kHz). The operating point gives the offset, an AC sweep the gain at 10 Hz |
| csum | the same sweep, the current into one input at 10 kHz with the inputs driven differentially |
| ota_noise | white output density of `.noise` at a tenth of the unity-gain frequency, referred to the input through the gain there, times the square root of the closed loop's noise bandwidth, pi/2 beta f_u, with beta = C3/(C3 + C5 + csum). Flicker noise is left out, because the inversion cancels most of it. This is an estimate |
| c3p to c5n | every MIM unit of intcap, read from the run's netlist, drawn again with the run's seed and measured by its AC current at 100 kHz |
| dac_weight_*, dac_gain | the sardac with the comparator on its top plates in the SAR state, top plates bled to VCM through 1 TOhm: the change of each top plate at 10 kHz when one bit moves from VRN to VRP, and the top plates' share of a common move of all references (`benches/model/dac.sp`) |
| comparator_offset | `benches/comparator_offset.sp` |
| comparator_noise | `benches/comparator_noise.sp`, a `.noise` estimate |

The capacitor units are drawn anew, so a mismatch sample of the model has the statistics of the transistor run's
seed, not its very draws. The OTA, the DAC and the comparator decks simulate the cells themselves, with the
draws of the run's seed.

With the block runs, `signoff sim signoff/halis.toml model` gave these model SNDRs (the OTA and CMFB extracted,
the other cells from their schematics), in one `signoff sim` run of the change that added the block runs. The
same bench with the planted fault `tests/faults/c3_unit_missing.patch` (one C3 unit left out) gave 45.8 dB at tt.

| Corner | 1 MHz | 125 kHz |
|---|---|---|
| tt | 72.99 dB | 73.62 dB |
| ss_cold | 73.73 dB | 74.52 dB |
| ff_hot | 71.34 dB | 71.50 dB |
| three mismatch samples at tt | 72.60 to 73.08 dB | 72.94 to 73.82 dB |

`dac_gain` is taken by moving both references with every bit low, which also counts any coupling of the
references to the top plates. At tt it reads 0.8750, while the eight bit weights add up to 0.8682, so the dummy
seems to weigh two units instead of one (moving VRN alone with every bit high gives 1.5 units). The model's SAR
range is then about 0.3% short of the residue's, and its code-density INL shows a sawtooth of about 0.8 LSB13
every 256 codes. The cause was not traced further.

In the CI run of 2b40c17 the blocks' OTA noise estimate at tt (.noise, extracted OTA) is 112 uV rms a sample at 1 MHz (100 uV at 125 kHz),
and the comparator's 0.22 mV rms. The stretch row of 74 dB is missed at tt and ff_hot at 1 MHz.

## Agreement with the transistors

The agreement bench (`agree`, row model_agreement, at most 6 LSB13 at tt) runs the block runs, one transistor
conversion of the convert deck and one model conversion at the same DC input, and prints the difference of the two
codes. `make agree-residue` runs the same bench at the residue bench's five inputs, outside CI (project item
agreement_residue, same limit). Runs of this change, `signoff sim` at tt (OTA and CMFB extracted, the other cells
from their schematics). With the OTA's bias-tracking nulling element, the CI run of 495a421 at the four inputs and
`make agree-residue` at the other five gave the same codes:

| Input (VR) | Transistors | Model | Difference (LSB13) |
|---|---|---|---|
| -0.7 | -2865 | -2867 | 2 |
| -0.3781 | -1547 | -1549 | 2 |
| -0.2 | -818 | -820 | 2 |
| -0.1406 | -575 | -576 | 1 |
| 0.0312 | 128 | 127 | 1 |
| 0.2656 | 1088 | 1087 | 1 |
| 0.3 | 1229 | 1228 | 1 |
| 0.5031 | 2060 | 2059 | 1 |
| 0.8 | 3276 | 3276 | 0 |

The model's code is below the transistors' by 1 to 2 LSB13 at every input but +0.8 VR. The transistors' own
errors at these inputs are 0 to 2 LSB13.

## Benches

`benches/model.py PARAMS` compiles the controller, the model and the testbench into its work folder (`--out`, or
`SIGNOFF_DIR` under signoff), runs 4096 conversions of a coherent sine at 1 MHz and again at 125 kHz (MODE high,
with its bias wait and divider), and prints `sndr_db` and `sndr_slow_db`. The sine has an amplitude of 0.977 VR
(-0.2 dBFS) and 67 periods in the record, which is 348 Hz at 1 MHz and 43.5 Hz at 125 kHz. It moves by less than
half an LSB13 within one conversion. The noise seed is `SIGNOFF_SEED` and the reference `SIGNOFF_VR` when they are
set. Each run takes about 10 s (1 MHz) and 17 s (125 kHz) of one core.

`halis/spectrum.py` measures the SNDR of a code record with a rectangular window, because the record is coherent
and the sine falls in one bin. DC is excluded and every other bin counts as noise or distortion. The signal bin is
taken from the record's `# cycles` header, and a record whose largest tone lies elsewhere, or whose length differs
from its `# record` header, or that holds a code that is not an integer from -4096 to 4095, is refused. A Hann or
Blackman-Harris window can be chosen for records that are not coherent.

You run the model with the tt case by `make model`, and with another file by
`make model MODEL_PARAMS=FILE`. `make model-linearity` runs a ramp from -1.01 to +1.01 VR over 131072 conversions
at 1 MHz (about 16 a code) and gives DNL and end-point INL from the code density, with the table in
`build/model_linearity/linearity.txt`. The table runs from code -4094 to +4094. The codes left out also collect the
inputs beyond the range: +4095, -4096, and -4095, which an input beyond -VR gives when the first decision of its
conversion is high. With the block parameters of the CI run of 612f012 at tt, the table first ended at the lowest
and highest codes that the ramp gave, and code -4095 showed a DNL of +22.5 LSB13 from those inputs.

Both scripts take `--simulator verilator`, which builds the same three sources with `verilator --binary --timing`
in the work folder. The build takes about 13 s and a 1 MHz record then runs in 0.4 s instead of 9 s, so the
linearity target uses it. Without noise the two simulators give identical codes. With noise they differ, because
Verilator's `$dist_normal` hands out each pair of draws in the opposite order, and the SNDR moves by about 0.1 dB
(73.98 and 73.85 dB with Verilator for the tt case).

## Results

All figures below come from the model, not from transistor runs, at seed 1.

| Case | 1 MHz | 125 kHz | Command |
|---|---|---|---|
| ideal set | 79.82 dB | 79.87 dB | `python3 benches/model.py tests/cases/model_params_ideal.txt --out build/model_ideal` |
| tt case | 73.86 dB | 74.05 dB | `make model` |
| tt case, ota_gain 300 | 62.61 dB | 62.68 dB | `benches/model.py` with that line changed |
| tt case, kT/C alone | 74.97 dB | 75.03 dB | as above, ota_noise and comparator_noise 0 |
| tt case, OTA noise alone | 77.57 dB | 77.18 dB | as above, temperature and comparator_noise 0 |
| tt case, no noise | 79.80 dB | 79.68 dB | as above, all three 0 |

The ideal set reaches the quantisation limit of a -0.2 dBFS sine (79.8 dB). In the tt case kT/C leaves about
50 uV rms at the input and the OTA noise about 29 uV, as the plan's noise budget estimates, and the SNDR of
73.9 dB lies close to its 73 dB.

The DC sweep of `tests/test_model.py` (156 inputs from -1.05 to +1.05 VR at 1 MHz, 39 of them at 125 kHz) gives
the code of the ideal two-step conversion (`halis.codes.convert`) for every input off a code boundary, a code 0 or
1 LSB13 above round(4096 Vin/VR) everywhere (the SAR's truncation), and 4095 and -4096 beyond the range. The tt
case gives static errors of 0 to +1 LSB13 at seven inputs from -0.95 to +0.95 VR.

Code density, from `benches/model_linearity.py` with Verilator (131072 conversions at 1 MHz):

| Case | DNL (LSB13) | INL (LSB13) | Missing codes |
|---|---|---|---|
| ideal set | -0.05 to +0.01 | 0.04 | 0 |
| tt case (`make model-linearity`) | -0.75 to +0.89 | 1.09 | 0 |
| tt case without noise | -0.56 to +0.52 | 0.78 | 0 |
| tt case without noise or comparator offset | -0.24 to +0.20 | 0.46 | 0 |

The largest steps of the tt case sit at multiples of 256 codes, where the count S changes and the residue crosses
the SAR's end, so the comparator's offset in the SAR is the main static DNL term. The rest of the spread with noise
comes from the counts of about 16 hits a code.

Single terms on the ideal set, at eight inputs from -0.95 to +0.95 VR, code minus round(4096 Vin/VR):

| Term | Error (LSB13) | Budget (LSB13) |
|---|---|---|
| ota_offset 3.9 mV (3 sigma) | -2 to -1 | 3 |
| comparator_offset 5 mV | -1 | 1 for 3 sigma |
| C4 0.5% above C3 | 0 to +1 | 0.5 |
| ota_gain 3162 (70 dB), csum 45 fF | -1 to +2 | 2 |

## Failures met

The first 125 kHz run never ended. The testbench released RST_N at 5 us, before CLKA had made two STEPs, so the
controller's mode acknowledge was still unknown in Icarus's four-state logic, and the clock switch held both
enables low. No STEP came, so the run was not bounded either. The testbench now holds RST_N low for 100 us, and it
stops a run that has not written its codes within a CLK count. The controller has since been changed so that the
divider follows MODE until the acknowledge agrees with it, which the controller's testbench note describes, and a
short reset no longer stops CLKA.

Without a load the OTA's open loop in `benches/model/ota.sp` flattened at about 8 dB above 10 MHz at the 1 MHz
bias, through the Miller capacitors and their nulling elements, so the unity-gain frequency that the noise
estimate needs was never reached. The deck now loads each output with 1 pF, about what it drives in integration.

`benches/comparator_noise.sp` still described the comparator's earlier 20 um by 2 um input pair beside its own
copy of the pair. It now has the 10 um by 1 um pair of the cell, so the comparator noise that the model takes is
that of the current pair.

The first ideal sweep differed from the ideal conversion at inputs exactly on a code boundary (0.25 VR and
-VR). There the residue sits exactly on a SAR level, so the comparator's decision depends on the last bit of
rounding. The test now compares codes exactly only off the boundaries and checks the 1 LSB13 window everywhere.
