# HALIS

HALIS is a ratiometric 13-bit two-step ADC for an energy-harvesting wireless gas-sensor node, designed on the
SKY130 PDK. A first-order incremental stage integrates the fully differential input 32 times against the reference
and counts the comparator's decisions, which gives the five MSBs. A charge-inversion period between its two halves
turns the integrator output over, so the offset and charge injection of every integration step cancel. An 8-bit
split-capacitor SAR then converts the integrator's residue, and one latched comparator serves both stages. The code
is N = round(4096 Vin/VR), one LSB13 is VR/4096 (122 uV at VR = 0.5 V), and one conversion takes 47 cycles of the
converter clock. Every bias current comes from a switched-capacitor beta multiplier clocked by the converter's own
clock, so speed and power follow the clock: 1 MHz, or 125 kHz when the MODE pin is high. The converter runs from
1.65 to 1.95 V over 0 to 70 C.

```
             +--------------------------- halis ----------------------------+
 VINP/VINN --|--> intcap (C5, C3, C4 and the charge-inversion switches)     |
 VRP/VRN   --|      |  ^                                                    |
 VCM       --|      v  |            +--------- sar ---------+               |
             |     ota + cmfb ---> | sardac (4+4 split) --> |               |
             |      outp/outn ---> | comparator (SR latch) -+--> D          |
             |                      +------------------------+               |
 CLKA ------>|--> clockgen --> PH1, PH2, delayed copies, STEP ---------------|--> STEP
             |        +--> scbm (bias currents that track CLKA)               |
             +--------------------------------------------------------------+
 CLK, RST_N, MODE --> halis_ctrl (SystemVerilog): divider, sequencer, counter, SAR register --> CODE[12:0], DONE
```

## Results

Every transistor figure below is from the schematic (leaf netlists with the kit symbols' junction areas and
estimated wire loads, no layout). They come from the spec table of the CI run of commit d6c18f8 on 2026-12-20
(`.ci/run` on a clean clone, `signoff run signoff/halis.toml` ending SIGNOFF OPEN, about 48 minutes on 8 cores).

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| Static error at 1 MHz, typical corner | at most 16 LSB13 | 4 LSB13 | tt, -0.7 VR | schematic |
| Static error at 1 MHz, every corner | at most 16 LSB13 | 13 LSB13 | ff_hot, -0.7 VR | schematic |
| Static error at 1 MHz, 3 mismatch seeds | at most 16 LSB13 | 5 LSB13 | tt, +0.8 VR | schematic |
| Code shift from 50 mV supply ripple, both phases | at most 8 LSB13 | 3 LSB13 | ff_hot, -0.2 VR | schematic |
| OTA DC gain, 1 MHz / 125 kHz bias | at least 70 dB | 81.0 / 77.8 dB | ss_cold | schematic |
| OTA phase margin, 1 MHz / 125 kHz bias | at least 60 deg | 110.1 / 63.0 deg | ff_hot | schematic |
| CMFB loop phase margin, 1 MHz / 125 kHz bias | at least 45 deg | 64.6 / 51.1 deg | ff_hot | schematic |
| OTA tail current, 1 MHz over 125 kHz | 6.5 to 9.5 | 7.93 to 8.03 | all corners | schematic |
| Bias start after a 10 us supply ramp | at most 200 us | 19 us | ss_cold | schematic |
| Power at 1 MHz / 125 kHz | at most 25 / 5 uW | 18.4 / 2.43 uW | tt | schematic |
| Static error at 125 kHz (stretch) | at most 8 LSB13 | 13 LSB13, missed | ff_hot, -0.7 VR | schematic |
| Model SNDR, model agreement, controller bench and flow | | not built yet | | |

Project rows, from the same run:

| Row | Limit | Result | Worst at |
|---|---|---|---|
| residue_error, five inputs chosen by residue, second of two conversions | at most 16 LSB13 | 13 LSB13 | tt, +0.5031 VR |
| settle_error_pct, charge left on C5 after a 0.9 V step | at most 0.1% | 0.064% | ss_cold |
| bias_settle_cycles, after a clock change | at most 24 | 17 | all corners |
| bias_ripple_pct, tail current under 50 mV ripple | at most 5% | 0.95% | ss_cold |
| bias_start_dc, bias start with the supply up at t = 0 | at most 20 us | 14 us | ss_cold |
| comparator_wrong_decisions, moving integrator output | 0 | 0 | all corners |

The static error at ff_hot grows with the input (4 LSB13 at -0.2 VR, 13 at -0.7 and +0.8 VR), and the residue
moves with the input there instead of staying at -0.6 VR. The cause was charge from C5's summing switch that
followed the comparator decision, because the VRP switch held its plate more weakly than the VRN switch. The VRP
switches are now 6 um wide (design note "Integrator gain error at ff_hot"), and the table above predates that
change. The planted fault (the bias cell's PMOS decoupling capacitor returned to vss) was caught by bias_ripple_pct.
`signoff/pending` lists every row and part that is not met or not built yet.

## Getting started

The project needs the tools of a chip-design machine on the PATH (ngspice 45 with its XSPICE code models and
vlnggen, xschem, Magic, Verilator, g++ and make), the SKY130 PDK under `PDK_ROOT`, and `signoff`, the
sign-off command that judges the design against its specification. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Run one conversion at the typical corner (it installs the Python packages, draws and netlists the cells, builds the
controller and simulates the converter at an input of +0.3 VR):

```
make convert
```

`make schematic-check` matches each hand-drawn schematic against the device list it replaced, with netgen.
`make images` redraws the schematic and layout pictures in `doc/img`, which also needs KLayout and `rsvg-convert`
(Debian's librsvg2-bin).

Run the tests:

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it builds everything from source, runs
`signoff run` on every configuration in `signoff/`, runs the tests and prints `signoff/pending`.

One conversion run (reset, the 32-cycle bias wait and one 47-cycle conversion, 87 us simulated) took 268 s on
one core at tt and 252 s at ss_cold, each measured as `signoff sim signoff/halis.toml convert --samples 0 --at
vin_vr=0.3` with one other run beside it on an 8-core machine. A whole sign-off run takes about 48 minutes on
8 cores, and every bench's `minutes` keeps it under 100 minutes even if every run hits its limit.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells` | xschem schematics of the leaf cells: `ota` and `cmfb` are drawn by hand, the others are generated by `tools/mksch.py` from `cells/src` |
| `cells/src` | the leaf cells not yet drawn, as device lists with the reason for each size beside the device |
| `layout` | Magic scripts that draw the layout of each drawn cell (`make layout` writes `build/gds`) |
| `spice` | the levels above the leaves: `integrator`, `sar` and the top `halis` |
| `rtl` | the conversion control in SystemVerilog, and its co-simulation wrapper |
| `benches` | ngspice testbenches, one per bench of `signoff/halis.toml`, and the script that runs the two decks of ota_ac |
| `halis` | the Python error extractor and the code assembly |
| `signoff` | the sign-off configuration, the locked limits and the list of open items |
| `doc` | the design review, the design notes and their pictures (`make images`) |

## Tools and packages

The controller runs inside ngspice through the XSPICE `d_cosim` model with a library built by Verilator (`vlnggen`).
The Icarus shim of `d_cosim` (`ivlng`) deadlocks on this machine (see `doc/design_notes/cosim-icarus.md`), so
Verilator serves in its place. SciPy is not used yet, so it is not installed.
