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

The figures below come from one run of `.ci/run` on a clean clone of commit 2b40c17, with an empty HOME, on this
project's 8-core machine; the cells, layouts and benches are unchanged since. Every configuration ended
`SIGNOFF PASS` and the tests passed. The OTA and CMFB are simulated from their extracted layouts (capacitance only)
in every converter bench, and the other cells from their schematics, except in `signoff/integrator_drawn.toml`,
which extracts intcap too. Model figures come from the real-number model, whose parameters the model and agreement
benches take from block runs of the transistors at the same corner and seed.

| Row | Limit | Result (worst of the run) |
|---|---|---|
| Static error at 1 MHz, tt, ss_cold, ff_hot, and three mismatch seeds at tt | at most 16 LSB13 | 3 LSB13 (every run 0 to 3) |
| Static error at 125 kHz (stretch) | at most 8 LSB13 | 3 LSB13 (ff_hot, -0.7 VR) |
| Static error at +0.95 VR, tt (project row) | at most 16 LSB13 | 2 LSB13 |
| Code shift from 50 mV ripple at half the clock, ss_cold and ff_hot | at most 8 LSB13 | 2 LSB13 |
| Residue bench, five inputs, second conversion (project row) | at most 16 LSB13 | 2 LSB13 |
| First code after a 10 us supply ramp, ss_cold (project row) | at most 16 LSB13 | 1 LSB13 |
| Supply power at 1 MHz / 125 kHz, tt, with the routed controller | at most 25 / 5 uW | 23.6 / 3.46 uW (analog cells 19.3 / 2.51, controller 4.32 / 0.95) |
| OTA DC gain, 1 MHz / 125 kHz bias | at least 70 dB | 82.2 / 79.5 dB (ss_cold), extracted OTA |
| OTA phase margin, worst of six networks, 1 MHz / 125 kHz bias | at least 60 deg | 65.4 / 68.8 deg (ff_hot, reset networks), extracted OTA and CMFB, intcap's schematic |
| OTA phase margin in both halves of the reset cycle, 1 MHz / 125 kHz bias (project rows) | at least 60 deg | 60.2 / 62.5 deg (ff_hot, reset in ph1), extracted OTA, CMFB and intcap |
| CMFB loop phase margin, 1 MHz / 125 kHz bias | at least 45 deg | 58.2 / 63.9 deg (ff_hot, hold network), extracted OTA and CMFB |
| OTA tail current, 1 MHz over 125 kHz | 6.5 to 9.5 | 8.08 to 8.17 |
| Bias start after a 10 us ramp / from the operating point | at most 200 / 20 us | 20 / 14 us |
| Bias settling after a clock change (project row) | at most 24 cycles | 18 cycles |
| Charge left on C5 after a 0.9 V step, both modes (project row) | at most 0.1% | 0.086% (ss_cold, 1 MHz) |
| Integrator residue against its charge equations (project row) | at most 4 LSB13 | 1.63 LSB13 (ff_hot) |
| Comparator wrong decisions, glitches of d, 0.5 mV decisions that follow the step (project rows) | 0 | 0 at every corner |
| SNDR of the model over a slow full-scale sine, 1 MHz, every corner | at least 68 dB | 71.4 dB (ff_hot), model |
| The same with three mismatch samples at tt | at least 68 dB | 73.0 dB, model |
| The same, stretch | at least 74 dB | 71.4 dB, missed (listed), model |
| Model code against transistor code at the four inputs, tt | at most 6 LSB13 | 2 LSB13 |
| Controller testbench failures / unknown outputs after reset in Icarus | 0 / 0 | 0 / 0 |
| Controller setup / hold slack, slow and fast corners, 5% derate | at least 0 ns | 3.61 / 0.18 ns |
| Controller routing violations | 0 | 0 |

The drawn OTA, CMFB and intcap pass their own sign-off in DRC, LVS and extraction (`signoff/ota.toml`,
`signoff/cmfb.toml` and `signoff/intcap.toml`, the last with its planted layout fault caught), in the same run,
and `signoff/integrator_drawn.toml` holds the OTA's reset networks to the specification's gain and margins with all
three extracted.
The converter's sign-off catches its three planted faults: a bias decoupling capacitor tied to VSS
(bias_ripple_pct), one C3 unit left out of the integrator (the model's SNDR) and a controller that leaves the
halving decision uncounted (the controller's testbench). The extracted intcap meets its own step row, but in the
converter it still misses the integrator's residue row at tt and ff_hot (intcap note), so the converter keeps
intcap's schematic for now (listed). Runs outside CI, each recorded in a design note: the input sweep in steps of
0.1 VR and of 0.01 VR near both ends at tt (every error within 3 LSB13), and at ss_cold and ff_hot with the OTA
before its nulling element tracked the bias (within 2 LSB13), the crossings (one row missed, listed; with the OTA, CMFB
and intcap extracted the OTA's reset networks have 53.2 deg at ss_rc_low and 59.4 deg at ff_hot_low with the 1 MHz
bias, and 59.8 deg at ss_rc_low with the 125 kHz bias, against 60, listed), 30 mismatch seeds of the
comparator (3-sigma band -3.95 to +3.82 mV against 3.35 mV, listed) and of the OTA offset left after the
inversion (0.95 LSB13 at 3 sigma, within 2), the model against the transistors at the residue bench's five inputs
(1 to 2 LSB13), the first conversion after a change from 125 kHz to 1 MHz (1 LSB13 at tt, ss_cold and ff_hot), and the routed
controller's CLKA pulses with the flow's delays (none shorter than half a period). The input sweep, the model against
the transistors at the residue bench's inputs and the first conversion after a mode change were run with the OTA's
earlier 2.5 um nulling devices, and the crossings and the OTA offset with the present 2.4 um ones. Every row that is not met or
not built yet stands in `signoff/pending`. The datasheet (`doc/datasheet.md`) gives the converter's figures for
both modes as a user guide.

## Getting started

The project needs the tools of a chip-design machine on the PATH (ngspice 45 with its XSPICE code models and
vlnggen, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, OpenROAD and Yosys, g++ and make),
OpenROAD-flow-scripts under `FLOW_HOME`, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the
sign-off command that judges the design against its specification. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Run one conversion at the typical corner (it installs the Python packages, draws and netlists the cells, builds the
controller and simulates the converter at an input of +0.3 VR):

```
make convert
```

`make schematic-check` matches each drawn schematic against the device list it replaced, with netgen, reading each
retired list from the last commit that held it; it leaves out the comparator and the OTA, whose drawings have changed
since.
`make images` redraws the schematic and layout pictures in `doc/img`, which also needs `rsvg-convert` (Debian's
librsvg2-bin). Four longer runs are make targets outside CI, whose results go in the design notes:
`make sweep` converts the whole input range at tt (or at `SWEEP_CORNER`), `make crossings` runs the block benches at the crossings of
the supply, temperature, process and passive ranges (results in the crossings design note), and
`make comparator-offset` and `make ota-offset` draw 30 mismatch seeds of the comparator and of the integrator.

The real-number model of the analog top runs under the unchanged controller in Icarus Verilog. `make model` runs it
over a coherent full-scale sine at 1 MHz and at 125 kHz and prints the SNDR of each, with the parameters of
`tests/cases/model_params_tt.txt` (a hand-written tt case) or of the file that you give as
`MODEL_PARAMS=FILE`. It takes about half a minute. `make model-linearity` gives DNL and INL from a slow ramp,
built with Verilator, in about half a minute. The model note gives the equations, the parameter names and the
figures. In the sign-off, the model bench takes its parameters from block runs of the transistors instead.

More runs outside CI: `make agree-residue` compares the model with the transistors at the residue bench's five
inputs, `make convert-after-mode-change` converts right after a change from 125 kHz to 1 MHz, `make flow` takes the
controller through the OpenROAD flow and `make runt-clka` simulates its routed netlist with the flow's delays,
looking for short CLKA pulses while MODE changes. `make tail-sweep` sweeps the OTA's tail current over the clock
rate, and `make datasheet-plots` draws the datasheet's curves from the last sign-off run (`make signoff`).

Run the tests:

```
make test
```

`make test` first builds the cells' schematic netlists and, with Magic, the device netlists of the drawn layouts
(`make netlists extracted`); one of the tests checks that every analog cell, drawn or extracted, holds only the
specification's devices (nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po).

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it builds everything from source, runs
`signoff run` on every configuration in `signoff/`, runs the tests and prints `signoff/pending`.

## Run time

The last whole CI run, on a clean clone of cdcac1b (the same cells and benches as 2b40c17) with an empty HOME, took
134 minutes on this project's 8-core machine, with nothing else running, and 920 minutes of CPU in all (user and
system time from /usr/bin/time). The converter's sign-off took 122 of the 134 minutes and its three planted faults
another 5. The longest runs of a bench took 38 minutes (power, against its 90), 22 (supply, against 50), 21
(ota_ac, against 45) and 19 (convert, against 45). One conversion run (reset, the 32-cycle bias wait and one
47-cycle conversion) took 9 to 19 minutes of one core with eight runs side by side, and one at 125 kHz 12 to 14.
The CI run of 2b40c17 took 66 minutes and 443 CPU-minutes on a faster machine of the same kind. The whole sign-off
makes about 75 conversion-lengths of transistor runs, far more than the 45 minutes and 180 core-minutes that CI
aims at, so that item stays listed. The conversion testbench note gives the profile and the settings tried.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells` | xschem schematics of the leaf cells `ota`, `cmfb`, `intcap` (with its switch groups), `comparator`, `scbm`, `clockgen` and `sardac` (with its bit slices and gates), and the symbols of their sub-cells |
| `layout` | Magic scripts that draw the layout of `ota`, `cmfb` and `intcap` (`make layout` writes `build/gds`) |
| `spice` | the levels above the leaves: `integrator`, `sar` and the top `halis` |
| `rtl` | the conversion control in SystemVerilog, its co-simulation wrapper and the real-number model of the analog top |
| `benches` | ngspice testbenches, one per bench of the configurations, the script that runs the decks of ota_ac (every network, or the two reset networks alone), the model's testbench and bench scripts, and the controller's Icarus testbenches (`benches/logic`) with their script |
| `halis` | the Python error extractor, the code assembly and the SNDR measurement |
| `tools` | the controller build, the writer of the ota_ac decks, the layout picture script and the datasheet's plots |
| `flow` | the controller's OpenROAD flow: its script, configuration, constraints and timing script, and the gate-level CLKA test |
| `signoff` | the converter's configuration, one analog configuration for each drawn cell, the integrator's reset networks with the drawn cells extracted, the locked limits and the list of open items; `signoff/parts` holds the parts that they include, and `signoff/crossings` the two configurations of `make crossings`, which CI does not run |
| `doc` | the design review, the design notes and their pictures (`make images`) |

## Tools and packages

The controller runs inside ngspice through the XSPICE `d_cosim` model with a library built by Verilator (`vlnggen`).
The Icarus shim of `d_cosim` (`ivlng`) deadlocks on this machine (see `doc/design_notes/cosim-icarus.md`), so
Verilator serves in its place. The real-number model and the controller's testbench and reset test run in Icarus
Verilog (`iverilog`, `vvp`) on their own, and the SNDR measurement uses NumPy and SciPy. The controller goes
through the stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`, platform sky130hd). The datasheet's curves
(`make datasheet-plots`) need Matplotlib, which `make setup` installs with the other Python packages.
