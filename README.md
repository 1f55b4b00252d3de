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

RESULTS_TABLE

## Getting started

The project needs the tools of a chip-design machine on the PATH (ngspice 45 with its XSPICE code models and
vlnggen, xschem, Verilator, Icarus Verilog, g++ and make), the SKY130 PDK under `PDK_ROOT`, and `signoff`, the
sign-off command that judges the design against its specification. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Run one conversion at the typical corner (it installs the Python packages, draws and netlists the cells, builds the
controller and simulates the converter at an input of +0.3 VR):

```
make convert
```

Run the tests:

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it builds everything from source, runs
`signoff run` on every configuration in `signoff/`, runs the tests and prints `signoff/pending`.

CPU_TIMES

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/src` | leaf cells as device lists, with the reason for each size beside the device |
| `cells` | xschem schematics drawn from them by `tools/mksch.py` (generated, do not edit) |
| `spice` | the levels above the leaves: `integrator`, `sar` and the top `halis` |
| `rtl` | the conversion control in SystemVerilog, and its co-simulation wrapper |
| `benches` | ngspice testbenches, one per bench of `signoff/halis.toml` |
| `halis` | the Python error extractor and the code assembly |
| `signoff` | the sign-off configuration, the locked limits and the list of open items |
| `doc` | the design review and the design notes |

## Tools and packages

The controller runs inside ngspice through the XSPICE `d_cosim` model with a library built by Verilator (`vlnggen`).
The Icarus shim of `d_cosim` (`ivlng`) deadlocks on this machine (see `doc/design_notes/cosim-icarus.md`), so
Verilator serves in its place. SciPy is not used yet, so it is not installed.
