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

The figures below come from one run of `.ci/run` on a clean clone of commit a2b2d3e on this project's 8-core
machine, which ended with every configuration signed off or open (`SIGNOFF OPEN` for the converter, whose only
failing rows are those of the model, the controller's checks and its flow, not built yet) and the tests passed.
Later commits changed design notes, the open-items list, the configurations outside CI and intcap's layout,
which the converter benches do not use and whose own sign-off passes again. The OTA and CMFB
are simulated from their extracted layouts (capacitance only) in every converter bench; the other cells from
their schematics.

| Row | Limit | Result (worst of the run) |
|---|---|---|
| Static error at 1 MHz, tt, ss_cold, ff_hot, and three mismatch seeds at tt | at most 16 LSB13 | 2 LSB13 (every run 0 to 2) |
| Static error at 125 kHz (stretch) | at most 8 LSB13 | 2 LSB13 |
| Static error at +0.95 VR, tt (project row) | at most 16 LSB13 | 1 LSB13 |
| Code shift from 50 mV ripple at half the clock, ss_cold and ff_hot | at most 8 LSB13 | 1 LSB13 |
| Residue bench, five inputs, second conversion (project row) | at most 16 LSB13 | 2 LSB13 |
| First code after a 10 us supply ramp, ss_cold (project row) | at most 16 LSB13 | 0 LSB13 |
| Supply power at 1 MHz / 125 kHz, tt | at most 25 / 5 uW | 19.4 / 2.55 uW |
| OTA DC gain, 1 MHz / 125 kHz bias | at least 70 dB | 82.4 / 79.5 dB (ss_cold), extracted OTA |
| OTA phase margin, 1 MHz / 125 kHz bias | at least 60 deg | 117.4 / 76.5 deg (ff_hot), extracted OTA |
| CMFB loop phase margin, 1 MHz / 125 kHz bias | at least 45 deg | 58.4 / 50.2 deg (ff_hot), extracted OTA and CMFB |
| OTA tail current, 1 MHz over 125 kHz | 6.5 to 9.5 | 8.08 to 8.17 |
| Bias start after a 10 us ramp / from the operating point | at most 200 / 20 us | 20 / 14 us |
| Bias settling after a clock change (project row) | at most 24 cycles | 18 cycles |
| Charge left on C5 after a 0.9 V step, both modes (project row) | at most 0.1% | 0.089% (ss_cold, 1 MHz) |
| Integrator residue against its charge equations (project row) | at most 4 LSB13 | 1.38 LSB13 (ff_hot) |
| Comparator wrong decisions, glitches of d, 0.5 mV decisions that follow the step (project rows) | 0 | 0 at every corner |

The drawn OTA, CMFB and intcap pass their own sign-off in DRC, LVS and extraction (`signoff/ota.toml`,
`signoff/cmfb.toml` and `signoff/intcap.toml`, the last with its planted layout fault caught), in the same run.
The extracted intcap meets its own step row, but in the converter it still misses the integrator's residue row
at tt and ff_hot (intcap note), so the converter keeps intcap's schematic for now (listed). Its last layout change
(C4's top-plate tracks shielded) came after the CI run; `signoff run signoff/intcap.toml` of it passes. Runs outside CI, each
recorded in a design note: the input sweep near both ends of the range (every error within 1 LSB13), the crossings
(two rows missed, listed), and 30 mismatch seeds of the comparator (3-sigma band -3.95 to +3.82 mV against
3.35 mV, listed) and of the OTA offset left after the inversion (0.87 LSB13 at 3 sigma, within 2). Every row that
is not met or not built yet stands in `signoff/pending`.

## Getting started

The project needs the tools of a chip-design machine on the PATH (ngspice 45 with its XSPICE code models and
vlnggen, xschem, Magic, Netgen, KLayout, Verilator, g++ and make), the SKY130 PDK under `PDK_ROOT`, and `signoff`, the
sign-off command that judges the design against its specification. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Run one conversion at the typical corner (it installs the Python packages, draws and netlists the cells, builds the
controller and simulates the converter at an input of +0.3 VR):

```
make convert
```

`make schematic-check` matches each drawn schematic against the device list it replaced, with netgen.
`make images` redraws the schematic and layout pictures in `doc/img`, which also needs `rsvg-convert` (Debian's
librsvg2-bin). Four longer runs are make targets outside CI, whose results go in the design notes:
`make sweep` converts the whole input range at tt, `make crossings` runs the block benches at the crossings of
the supply, temperature, process and passive ranges (results in the crossings design note), and
`make comparator-offset` and `make ota-offset` draw 30 mismatch seeds of the comparator and of the integrator.

The real-number model of the analog top runs under the unchanged controller in Icarus Verilog. `make model` runs it
over a coherent full-scale sine at 1 MHz and at 125 kHz and prints the SNDR of each, with the parameters of
`tests/cases/model_params_tt.txt` (a hand-written tt case) or of the file that you give as
`MODEL_PARAMS=FILE`. It takes about half a minute. `make model-linearity` gives DNL and INL from a slow ramp,
built with Verilator, in about half a minute. The model note gives the equations, the parameter names and the
figures.

Run the tests:

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it builds everything from source, runs
`signoff run` on every configuration in `signoff/`, runs the tests and prints `signoff/pending`.

## Run time

The CI run above took 116 minutes on 8 cores, with up to four other simulations beside it for about its first 70 minutes,
and 770 minutes of CPU in all; the previous landing's CI run took 81 minutes. The converter's sign-off took 112 of
them. One conversion run (reset, the 32-cycle bias wait and one 47-cycle conversion) took 5 to 7 minutes of one
core with five to eight other runs beside it, and 10 to 12.5 minutes with eight side by side. The whole sign-off
makes about 70 conversion-lengths of transistor runs, far more than the 180 core-minutes that CI may take, so
that item stays listed. The conversion testbench note gives the profile and the settings tried.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells` | xschem schematics of the leaf cells `ota`, `cmfb`, `intcap` (with its switch groups), `comparator`, `scbm`, `clockgen` and `sardac` (with its bit slices and gates), and the symbols of their sub-cells |
| `layout` | Magic scripts that draw the layout of `ota`, `cmfb` and `intcap` (`make layout` writes `build/gds`) |
| `spice` | the levels above the leaves: `integrator`, `sar` and the top `halis` |
| `rtl` | the conversion control in SystemVerilog, its co-simulation wrapper and the real-number model of the analog top |
| `benches` | ngspice testbenches, one per bench of the configurations, the script that runs the two decks of ota_ac, the model's testbench and bench scripts, and the controller's Icarus testbenches (`benches/logic`) with their script |
| `halis` | the Python error extractor, the code assembly and the SNDR measurement |
| `tools` | the controller build, the writer of the ota_ac deck, the layout picture script and the datasheet's plots |
| `flow` | the controller's OpenROAD flow: its script, configuration, constraints and timing script, and the gate-level CLKA test |
| `signoff` | the converter's configuration, one analog configuration for each drawn cell, the locked limits and the list of open items; `signoff/crossings` holds the configuration of `make crossings`, which CI does not run |
| `doc` | the design review, the design notes and their pictures (`make images`) |

## Tools and packages

The controller runs inside ngspice through the XSPICE `d_cosim` model with a library built by Verilator (`vlnggen`).
The Icarus shim of `d_cosim` (`ivlng`) deadlocks on this machine (see `doc/design_notes/cosim-icarus.md`), so
Verilator serves in its place. The real-number model and the controller's testbench and reset test run in Icarus
Verilog (`iverilog`, `vvp`) on their own, and the SNDR measurement uses NumPy and SciPy. The controller goes
through the stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`, platform sky130hd). The datasheet's curves
(`make datasheet-plots`) need Matplotlib, which `make setup` installs with the other Python packages.
