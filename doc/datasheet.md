# HALIS datasheet

HALIS is a ratiometric 13-bit analog-to-digital converter for the sensor node of an energy-harvesting gas
detector, on SKY130. It converts a fully differential input against a differential reference VR, so the code does
not depend on the absolute value of VR: N = round(4096 Vin/VR), from -4096 to +4095. A first-order incremental
stage integrates the input 32 times and counts its comparator decisions, which gives the five MSBs, and an 8-bit
split-capacitor SAR converts what is left on the integrator. A charge-inversion period between the two halves of
the integration cancels the offset and the charge injection of the integrator. One conversion takes 47 clock
cycles. Every bias current comes from a switched-capacitor beta multiplier clocked by the converter's own clock,
so the power follows the clock rate: you can run it at 1 MHz, or at 125 kHz with the MODE pin high for about an
eighth of the power.

## Key figures

| Figure | 1 MHz | 125 kHz | Source |
|---|---|---|---|
| Resolution | 13 bits | 13 bits | design |
| Conversion time | 47 us | 376 us | design |
| Static error at -0.7, -0.2, +0.3 and +0.8 VR, all corners | 2 LSB13 | 3 LSB13 | schematic, with the OTA and CMFB extracted |
| Supply power at tt, with the controller | 23.6 uW | 3.45 uW | analog cells: schematic, with the OTA and CMFB extracted; controller: routed, estimated |
| SNDR over a slow full-scale sine, tt | 73.4 dB | 73.6 dB | model |

Figures marked schematic or extracted come from the sign-off run named under each table. In the runs named
here, the OTA and the CMFB are simulated from their extracted layouts (capacitance only), and the other cells
from their schematics.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.65 to 1.95 V, shared with the node's logic |
| VINP, VINN | analog in | differential input, VCM plus and minus Vin/2 |
| VRP, VRN | analog in | reference, VCM plus and minus VR/2 |
| VCM | analog in | common mode, 0.9 V |
| CLK | digital in | converter clock, 1 MHz |
| MODE | digital in | 0 runs the converter at CLK, 1 at CLK/8 |
| RST_N | digital in | active-low reset, held low until the supply is up |
| CODE[12:0] | digital out | two's complement result, valid while DONE is high and until the next DONE |
| DONE | digital out | high for one cycle when CODE updates |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.65 | 1.8 | 1.95 | V |
| Temperature | 0 | 27 | 70 | C |
| Reference VR = VRP - VRN | | 0.5 | | V |
| Common mode VCM | | 0.9 | | V |
| Input Vin = VINP - VINN | -VR | | +VR | V |
| Source impedance of each input, reference and VCM pin (as simulated) | | 9 / 1 / 1 | | kOhm |
| CLK rate | | 1 | | MHz |
| CLK edges (as simulated) | | 2 | | ns |

Every figure in this datasheet was simulated with these sources: each input through 9 kOhm, VRP, VRN and VCM
each through 1 kOhm, and CLK through 100 Ohm with 2 ns edges.

## Conversion

The code is N = 128 S - R, where S is the count of the incremental stage (odd, -33 to +33) and R the SAR result
(-128 to +127). N saturates at +4095 and -4096. Because the SAR truncates, N carries up to one LSB13 of
quantization error, one LSB13 being VR/4096 (122 uV at VR = 0.5 V).

One conversion, in cycles of the converter clock CLKA (CLK, or CLK/8 with MODE high):

```
cycle     0      1 .. 16      17 18 19     20 .. 35      36       37      38 .. 45    46
        reset   period 1     inversion    period 3     halving  sample   SAR bits   output
C5      input   Vin - D VR   held         -Vin - D VR   -D VR    held     held       held
counter clear   += D         held         -= D          -= D     held     held       held
SAR     -       -            -            -             precharge sample 7 .. 0     -
CODE, DONE                                                                          update
```

The controller is clocked by STEP, which the analog clock generator raises once a cycle while both phases are
low, so every control line changes between phases. CODE and DONE change on STEP of the output cycle, and the next
conversion starts with the following cycle.

## Starting and changing mode

After RST_N rises, and after every change of MODE, the converter waits 32 cycles for its bias before it starts
converting. A MODE change is taken only between conversions, so the conversion under way finishes in the old
mode. While the converter runs at 125 kHz, the controller samples MODE only once every eight CLK cycles, so hold a
change for at least 16 us. The wait after a change to 1 MHz lasts 32 us, and the bias settles to 1% within 17 to 18
cycles (bias bench, every corner). The first conversion after the wait that ends a MODE change from 125 kHz to 1 MHz was within
1 LSB13 of its ideal value at +0.8 VR, at tt, ss_cold and ff_hot (`make convert-after-mode-change`, run with the
OTA's earlier 2.5 um nulling devices).

Keep RST_N low until VDD is within its range. From a 10 us supply ramp the bias starts within 20 us, and the first
code at ss_cold was within 1 LSB13 of its ideal value.

## Electrical characteristics

Minimum, typical and maximum over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.65 V, 0 C, resistors and
capacitors high) and ff_hot (ff, 1.95 V, 70 C, low), at VR = 0.5 V. Unless stated, the figures come from the
converter's sign-off run of commit 2b40c17, a run of CI on a clean clone, which simulated the OTA and the CMFB from their extracted layouts and the other cells from their schematics. The model's figures come from the model bench of the same run, whose parameters come from block runs of those cells at each corner. The rows for the reset networks come from `signoff/integrator_drawn.toml` in the same CI run, with intcap extracted as well.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Static error | 1 MHz, -0.7, -0.2, +0.3, +0.8 VR | 0 | | 3 | LSB13 | schematic, OTA and CMFB extracted |
| Static error | 1 MHz, three mismatch samples at tt | 0 | | 3 | LSB13 | schematic, OTA and CMFB extracted |
| Static error | 125 kHz, same inputs | 0 | | 3 | LSB13 | schematic, OTA and CMFB extracted |
| Static error | +0.95 VR, tt | | 2 | | LSB13 | schematic, OTA and CMFB extracted |
| Code shift from supply ripple | 50 mV square at CLK/2, 2 ns edges, ss_cold and ff_hot | 0 | | 2 | LSB13 | schematic, OTA and CMFB extracted |
| SNDR | slow full-scale sine, 1 MHz | 71.4 | 73.4 | 74.4 | dB | model |
| SNDR | slow full-scale sine, 125 kHz | 71.5 | 73.6 | 74.5 | dB | model |
| OTA DC gain | 1 MHz bias | 82.2 | 83.0 | 83.0 | dB | extracted |
| OTA DC gain | 125 kHz bias | 79.5 | 79.9 | 80.1 | dB | extracted |
| OTA phase margin, worst network | 1 MHz bias | 65.4 | 70.1 | 70.1 | deg | OTA and CMFB extracted |
| OTA phase margin, worst network | 125 kHz bias | 68.8 | 71.3 | 73.9 | deg | OTA and CMFB extracted |
| OTA phase margin in reset | 1 MHz bias | 60.2 | 64.7 | 64.7 | deg | OTA, CMFB and intcap extracted |
| OTA phase margin in reset | 125 kHz bias | 62.5 | 67.1 | 68.4 | deg | OTA, CMFB and intcap extracted |
| Common-mode loop phase margin | 1 MHz bias | 58.2 | 60.2 | 61.3 | deg | OTA and CMFB extracted |
| Common-mode loop phase margin | 125 kHz bias | 63.9 | 66.1 | 68.3 | deg | OTA and CMFB extracted |
| OTA tail current, 1 MHz over 125 kHz | | 8.08 | 8.14 | 8.17 | | schematic, OTA and CMFB extracted |
| Bias start from a 10 us supply ramp | | 17 | 18 | 20 | us | schematic, OTA and CMFB extracted |
| Bias settling to 1% after a clock change | | 17 | 18 | 18 | cycles | schematic, OTA and CMFB extracted |
| Integrator settling after a 0.9 V step | both modes | 0.006 | | 0.086 | % | schematic, OTA and CMFB extracted |
| Comparator offset, 3 sigma | 30 mismatch samples at tt | -3.95 | | +3.82 | mV | schematic, `make comparator-offset` |
| OTA offset left after the inversion, 3 sigma | 30 mismatch samples at tt | -1.07 | | +0.84 | LSB13 | schematic, `make ota-offset` |

## Power

Supply power while converting continuously at tt, and the average current drawn from each reference and input
source over the same conversions (positive out of the source), from the power bench of the CI run of 2b40c17.
The VDD power is the converter's whole draw: the analog cells (schematic, OTA and CMFB extracted) and the routed
controller. VRP delivers 53.8 nA at 1.15 V and VRN takes back 50.5 nA at 0.65 V, so the reference supplies about
29 nW at 1 MHz.

| Quantity | 1 MHz | 125 kHz | Unit |
|---|---|---|---|
| VDD power | 23.6 | 3.46 | uW |
| of it, analog cells | 19.3 | 2.51 | uW |
| of it, controller | 4.32 | 0.95 | uW |
| VRP current | 53.8 | 6.56 | nA |
| VRN current | -50.5 | -6.24 | nA |
| VCM current | 3.07 | 0.23 | nA |
| VINP current at +0.3 VR | -1.16 | -0.20 | nA |
| VINN current at +0.3 VR | -1.47 | -0.14 | nA |

The controller's figure is an estimate. The power bench replays the controller's inputs from its own converter run
into the routed netlist, and OpenSTA takes every net's activity from that run, with the tt Liberty and the routed
parasitics. The controller gates the clocks of registers that load rarely, and in slow mode its CLK-domain
synchronisers run at the slow rate, so it draws 4 to 5 times less at 125 kHz than at 1 MHz.

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise figures here are
estimates from `.noise`, which the model then draws as seeded Gaussian sequences. The OTA's estimate takes the
white density of its open loop with 1 pF on each output over the noise bandwidth of the integration network, from
the model bench's block runs at tt in the CI run of 2b40c17. In model runs of the model note's tt case, whose OTA estimate of 150 uV is above
this one, kT/C alone leaves about 50 uV rms and the OTA noise alone about 29 uV rms at the input, against
35 uV rms of quantization noise.

| Source | Estimate at tt | Unit |
|---|---|---|
| OTA, input-referred, per integration sample, 1 MHz | 112 | uV rms |
| OTA, input-referred, per integration sample, 125 kHz | 100 | uV rms |
| Comparator, at its input | 217 | uV rms |
| kT/C of C5 (200 fF), per sample, each side | 144 | uV rms |

## Limits of use

- Wait for DONE of the first conversion after reset or after a MODE change. The converter's 32-cycle bias wait
  holds the conversion back by itself, but no code is valid before it ends.
- Keep the input within plus and minus VR. Beyond +VR the code is +4095. Beyond -VR it is -4096 or -4095,
  depending on the sign of the integrator's offset at the first decision of the conversion, which is taken with
  the integrator at zero (model; the transistors were not run beyond the range).
- MODE is sampled only between conversions. A change during a conversion takes effect after it.
- The figures hold for VR = 0.5 V and VCM = 0.9 V only. Other values were not simulated.

## Curves

`make datasheet-plots` draws these curves with `tools/datasheet_plots.py` from a sign-off run of
`signoff/halis.toml` (its `values.csv` and the model bench's records at tt), a code-density run of the model with
that run's tt block parameters, and `make tail-sweep`. The curves below come from the CI run of 2b40c17 (its values and
its model bench at tt), a code-density run of the model with its tt block parameters, and, for the tail current, from
an earlier `make tail-sweep` with the 2.5 um nulling devices, which do not carry the tail current.

![Static error against input](img/datasheet_static_error.png)

The static error stays within 3 LSB13 at the four specified inputs at every corner at 1 MHz and at
125 kHz, and within 2 LSB13 at the residue bench's five inputs and at +0.95 VR (tt). Over the whole range at tt,
in steps of 0.1 VR and of 0.01 VR within 0.1 VR of either end (`make sweep`, 39 inputs, run with the OTA's earlier
2.5 um nulling devices), it stays within 3 LSB13.

![Model output spectrum](img/datasheet_model_spectrum.png)

![Model DNL and INL](img/datasheet_model_linearity.png)

The model's INL has a sawtooth of about 0.8 LSB13 every 256 codes, where the count S changes, because the SAR's
range measured on the DAC is about 0.3% short of the residue's (model note).

![OTA open-loop response](img/datasheet_ota_bode.png)

The open loop is shown with 1 pF on each output. The phase margins in the table above come from the OTA in its
real integration, hold, reset and charge-inversion networks. The rows for reset come from
`signoff/integrator_drawn.toml`, with intcap's layout extracted, whose wiring loads the OTA most in reset.

![Tail current against clock rate](img/datasheet_tail_current.png)

The OTA tail current is proportional to the clock rate from 62.5 kHz to 2 MHz at every corner, which is what
keeps the settling error the same in both modes.

![Integrator layout](img/intcap_layout.png)

The integrator's capacitors are drawn as common-centroid arrays of 50 fF units with a dummy ring
(`layout/intcap.tcl`). The OTA and the CMFB are drawn in `layout/ota.tcl` and `layout/cmfb.tcl`.
