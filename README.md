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

This change has not been signed off as a whole. A run of `.ci/run` on a clean clone of it was stopped after its
first eight conversion runs, because the whole run would not have finished within the session (see Run time). The
figures below each name the run that made them. The conversion, supply, residue, ramp and bias runs were made
before the last two changes of this change (the comparator's input pair cut from 40 to 10 um2 a side, and the OTA
and CMFB simulated from their schematics again), with the extracted OTA and CMFB in the converter. The comparator's
input pair is not settled: each of the three sizes tried misses a row (comparator note), and with the drawn 10 um2
pair the comparator testbench gives no value at ff_hot, so the sign-off of this state is expected to fail there.

| Row | Limit | Result | Run |
|---|---|---|---|
| Static error at 1 MHz, tt | at most 16 LSB13 | 4 LSB13 (+3, +3, +1, -4 at -0.7, -0.2, +0.3, +0.8 VR) | the stopped CI run |
| Static error at 1 MHz, ss_cold | at most 16 LSB13 | 4 LSB13 (+3, +2, 0, -4) | the stopped CI run |
| Static error at 1 MHz, ff_hot | at most 16 LSB13 | 4 LSB13 at -0.7 VR, 5 at +0.8 VR | `signoff sim` of convert |
| Code shift from 50 mV ripple at half the clock | at most 8 LSB13 | 1 LSB13 at ss_cold, -0.2 VR (edges before PH1 falls) and at ff_hot, +0.3 VR (edges before PH2 rises) | `signoff sim` of supply |
| Residue bench, +0.5031 VR, second conversion (project row) | at most 16 LSB13 | 1 LSB13 | `signoff sim` of residue, tt |
| Static error at 125 kHz, ff_hot (stretch) | at most 8 LSB13 | 3 LSB13 at -0.7 VR | deck run by hand, previous comparator |
| OTA tail current, 1 MHz over 125 kHz; bias start after a 10 us ramp | 6.5 to 9.5; at most 200 us | 8.14; 18 us | `signoff sim` of bias, tt, with the extracted OTA and CMFB |
| OTA DC gain, 1 MHz / 125 kHz bias | at least 70 dB | 82.4 / 79.5 dB | `signoff sim` of ota_ac on the bias cell's currents, extracted OTA, CMFB and intcap, ss_cold |
| OTA phase margin, 1 MHz / 125 kHz bias | at least 60 deg | 114.4 / 78.8 deg | the same, ff_hot |
| CMFB loop phase margin, 1 MHz / 125 kHz bias | at least 45 deg | 59.3 / 50.3 deg | the same, ff_hot |
| First code after a 10 us supply ramp, ss_cold, +0.8 VR (project row) | at most 16 LSB13 | 4 LSB13 | `signoff sim` of convert_ramp |
| Charge left on C5 after a 0.9 V step (project row) | at most 0.1% | 0.087% | `signoff sim` of step, ff_hot, 125 kHz, extracted OTA, CMFB and intcap, comparator's 10 um2 pair |
| Integrator residue against its charge equations (project row) | at most 4 LSB13 | 2.1 LSB13 | `signoff sim` of integrator_dc, tt, +0.8 VR |
| Comparator wrong decisions, glitches of d, 0.5 mV decisions that follow the step (project rows) | 0 | 0 at tt and ss_cold; no value at ff_hot with the 10 um2 pair | `signoff sim` of comparator and comparator_step |
| Comparator offset, 3 sigma over 30 seeds (outside CI) | at most 3.35 mV | band -3.95 to +3.82 mV with the final 10 um2 pair, not met | `make comparator-offset` |
| OTA offset left after the inversion, 3 sigma over 30 seeds (outside CI) | at most 2 LSB13 | 0.87 LSB13 (band -1.14 to +0.60) | `make ota-offset` |

The drawn OTA, CMFB and intcap pass their own sign-off in DRC, LVS and extraction (`signoff/ota.toml`,
`signoff/cmfb.toml` and `signoff/intcap.toml`). The extracted OTA keeps at least 82 dB of DC gain at every corner and the
extracted CMFB holds the output common mode within 4 mV of VCM. The extracted intcap gives a step 0.16 to 0.36% short
of g = 1 against a limit of 0.8%. The converter benches now simulate all three from their extracted layouts, and the
step and ota_ac testbenches meet their rows with them at tt, ss_cold and ff_hot (integrator notes). The other converter
benches have not been run with the extracted cells yet (listed). The previous landing's
figures (CI run of commit d6c18f8) are in the README of commit 11f7df5, and the rows that are not met or not built yet are listed
in `signoff/pending`.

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

`make schematic-check` matches each hand-drawn schematic against the device list it replaced, with netgen.
`make images` redraws the schematic and layout pictures in `doc/img`, which also needs `rsvg-convert` (Debian's
librsvg2-bin). Four longer runs are make targets outside CI, whose results go in the design notes:
`make sweep` converts the whole input range at tt, `make crossings` runs the block benches at the crossings of
the supply, temperature, process and passive ranges (results in the crossings design note), and
`make comparator-offset` and `make ota-offset` draw 30 mismatch seeds of the comparator and of the integrator.

Run the tests:

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it builds everything from source, runs
`signoff run` on every configuration in `signoff/`, runs the tests and prints `signoff/pending`.

## Run time

One conversion run (reset, the 32-cycle bias wait and one 47-cycle conversion) took about 12.5 minutes of one core
with eight runs side by side on the machine of this change's stopped CI run, and about 6 minutes with four. The
conversion decks' tolerances cut the Newton iterations of a run by 41% (see the conversion testbench note), and
the shared comparator made a run about 22% slower again. The whole sign-off needs about 70 conversion-lengths of
simulation, which is more than the 180 core-minutes that CI may take, so that item is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells` | xschem schematics of the leaf cells: `ota`, `cmfb`, `intcap` (with its switch groups) and `comparator` are drawn by hand, `scbm`, `clockgen` and `sardac` are still generated by `tools/mksch.py` from `cells/src` |
| `cells/src` | the leaf cells not yet drawn, as device lists with the reason for each size beside the device |
| `layout` | Magic scripts that draw the layout of `ota`, `cmfb` and `intcap` (`make layout` writes `build/gds`) |
| `spice` | the levels above the leaves: `integrator`, `sar` and the top `halis` |
| `rtl` | the conversion control in SystemVerilog, and its co-simulation wrapper |
| `benches` | ngspice testbenches, one per bench of the configurations, and the script that runs the two decks of ota_ac |
| `halis` | the Python error extractor and the code assembly |
| `tools` | the schematic generator of the cells not yet drawn, the controller build, the writer of the ota_ac deck and the layout picture script |
| `signoff` | the converter's configuration, one analog configuration for each drawn cell, the locked limits and the list of open items; `signoff/crossings` holds the configuration of `make crossings`, which CI does not run |
| `doc` | the design review, the design notes and their pictures (`make images`) |

## Tools and packages

The controller runs inside ngspice through the XSPICE `d_cosim` model with a library built by Verilator (`vlnggen`).
The Icarus shim of `d_cosim` (`ivlng`) deadlocks on this machine (see `doc/design_notes/cosim-icarus.md`), so
Verilator serves in its place. SciPy is not used yet, so it is not installed.
