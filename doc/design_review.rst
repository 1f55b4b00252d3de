Design review
=============

The plan was reviewed against the specification before any block was designed. Each finding was worked as a
concrete case (headroom, range, stability and start-up at the worst corner, the controller's sequences, and the
CPU time of the longest run), and the plan was changed before design work started. The table keeps the result.
The last column names the run that covers each line; where that run does not exist yet, the line says so, and the
item stands in ``signoff/pending``.

Rows 12 to 16 come from working the change to one shared comparator through before it was designed. Their
figures come from small scratch decks on the kit's models (schematic, ideal sources) where they say "run", and from
hand calculation elsewhere.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A transmission gate passing 0.9 V at ss_cold and 1.625 V has both devices in weak inversion, so C5 may not
       settle in one phase.
     - fatal
     - On-resistance sweep of every switch type at ss_cold 1.625 V and ff_hot 1.95 V before sizing. R_on C under
       25 ns, VRP switched by PMOS and VRN by NMOS alone, wide transmission gates at mid-rail.
     - ``make switches`` and its design note; bench ``convert`` at ss_cold (row static_error).
   * - 2
     - With one strobe port the comparator fires 10 ns after the SAR bits move, or inside the integration that
       needs its decision. The sample and bit controls changing at one STEP move the bottom plates while the
       top-plate switch is closed.
     - fatal
     - The comparator takes PH1 and PH2 and picks its strobe by SEL. The SAR DAC takes PH1 and a later-falling
       copy, so the top plates open first.
     - Bench ``residue`` (project row residue_error) at tt; bench ``convert`` at ss_cold and ff_hot.
   * - 3
     - After a reset pulse that also returns MODE to 1 MHz, the first conversion runs on a 125 kHz bias. A bench
       that converts 20 cycles after the supply ramp meets a bias that is still starting.
     - serious
     - The divider follows MODE while RST_N is low, so CLKA runs in reset. The sequencer waits 32 cycles after
       every reset release and MODE change. The bias settles to 1% within 24 cycles.
     - Project row bias_settle_cycles at every corner. The controller's own bench with this case is not built yet.
   * - 4
     - A weak-inversion input pair slews at about 2.3 V/us at 0 C. Each 0.9 V step then slews for 290 ns, and
       the inversion adds the two periods' slewing errors (+9.3 LSB13 at ss_cold in a step model).
     - serious
     - Both OTA stages slew at least 4.5 V/us at ss_cold (pair at gm/ID of 16/V or less), loop bandwidth at least
       3.3 MHz. The pair's body is tied to its source for headroom at VCM = 0.9 V.
     - Project row settle_error_pct (bench ``step``) at every corner.
   * - 5
     - In the SAR sample cycle the OTA holds with C3 alone and drives the SAR bottom plates. With a 50 fF unit the
       load is 1.5 pF, the phase margin about 48 degrees, and the residue does not settle in 450 ns.
     - serious
     - SAR unit of at most 20 fF. Bottom plates precharged to VCM in the halving cycle. Every phase-margin figure
       is the worst of the integration, hold and reset networks.
     - Rows ota_pm_fast and ota_pm_slow (bench ``ota_ac``, hold network); bench ``residue``.
   * - 6
     - The four specified inputs lie 0.5 VR apart and leave one and the same residue (-0.6 VR), so the SAR's bit
       weights, the bridge and the range ends are never converted.
     - serious
     - A residue bench with five inputs chosen by residue (-0.9, -0.5, 0, +0.5 and +0.9 VR), two conversions
       back to back, the first leaving the SAR at the far end.
     - Project row residue_error. The model's agreement over these inputs is not built yet.
   * - 7
     - A PMOS bias gate held to VSS by its filter capacitor can't follow a 2 ns supply edge. 25 mV of ripple then
       scales a weak-inversion current by 2.1 or 0.47.
     - serious
     - Bias delivered as currents sunk into NMOS devices. PMOS gates decoupled to VDD, NMOS gates to VSS. No bias
       current moves by more than 5% under the ripple.
     - Project row bias_ripple_pct at every corner; row supply_rejection with both ripple phases.
   * - 8
     - About 80 conversion runs at up to 6 minutes each need about 70 minutes on 8 cores.
     - serious
     - Conversion decks start with the supply up. Slow benches start in slow mode. The supply bench converts
       back to back after one start. Every bench states its minutes.
     - The CPU time of one conversion at tt and ss_cold in the README, and the per-bench times of the CI log.
   * - 9
     - The halving step leaves g Vos and the inversion about 2 Vos. With 20 um2 devices 3 sigma is 4.9 LSB13.
     - minor
     - Budget lines for both. Input pair of 40 um2 and loads of 60 um2.
     - Row static_error_mismatch. The 30-seed offset run is not built yet.
   * - 10
     - A unit bridge without the LSB dummy gives 255 levels, so N = 128 S - R errs by up to 2 LSB13.
     - minor
     - LSB dummy and a 16C/15 bridge give exactly 256 levels. Truncation is budgeted at 1 LSB13.
     - ``tests/test_codes.py`` on residues with known answers; project row residue_error.
   * - 11
     - A select flop that switches CLKA between CLK and CLK/8 can make a runt CLKA pulse.
     - minor
     - A glitch-free clock switch, each enable changing on its own clock's falling edge.
     - Not covered yet: the gate-level run of the routed controller with MODE toggled both ways comes with the
       controller's flow.
   * - 12
     - A bare dynamic latch on the top plates misses the SAR offset budget by about ten times. A StrongARM latch with
       an 8 um by 2 um NMOS pair (16 um2, 1.2 mV sigma of pair threshold from the kit's 3.356 mV um) and minimum
       cross-coupled devices gave offsets of -17.1, -11.2, -8.2, -5.2, -4.2, -4.2, +9.7 and +15.6 mV, and two
       beyond 29 mV, over 10 fixed seeds of the kit mismatch at tt (run). Sigma is 12 mV or more against 1.1 mV
       (3 sigma of one SAR LSB, 3.35 mV). The cross-coupled devices at W = 1 um, L = 0.15 um carry about 29 mV
       (NMOS, after the model's small-device factors) and 21 mV (PMOS) of pair sigma, divided only by the
       integration gain of 3 to 5. The same offset acts at the halving decision, so the residue leaves the SAR
       range by up to 36 mV (3 sigma), which clips about 9 LSB13 at the range ends.
     - fatal
     - Put a dynamic integrating first stage (double tail) before the one latch: NMOS pair of at least 24 um2
       (12 um by 2 um, 0.98 mV sigma), drains reset to VDD while the strobe is low, gain of at least 10 into the
       latch, latch and second-stage devices of at least 1 um2 each. Both stages reset every cycle, so no state
       is kept between decisions.
     - A 30-seed mismatch run of the comparator testbench in SAR mode at tt, 3 sigma at most 3.35 mV. Row
       static_error_mismatch, and the residue testbench at its -VR and +VR inputs.
   * - 13
     - With two input pairs into one latch, the idle pair sets a residue-dependent offset in the SAR. The integrator
       pair (4 um by 0.5 um, tail off) had its gates at the held residue while an 8 um by 2 um pair converted a
       slow ramp. The SAR offset was -0.12 mV at Vo = 0, +1.9 mV at +0.25 V, +5.8 mV at +0.5 V and -5.6 mV at
       -0.5 V (tt), +6.8 mV at ss_cold 1.65 V and +5.8 mV at ff_hot 1.95 V for +0.5 V, and 19 mV at 1 V (run).
       The idle pair's common source recharges through the higher-gate device at every reset and discharges into
       that side's drain at each strobe. The error reaches 2 LSB13 at the ends of the SAR range and bows in
       between, so it is a gain and linearity error, not an offset.
     - serious
     - Select the input by transmission gates in front of one pair (2 um plus 2 um, L = 0.15 um, four gates
       driven from SEL and its inverse). SEL changes only at the STEP into the sample cycle, before the top
       plates are reset in PH1, and after the last SAR decision, so no gate moves while the top plates float.
     - The comparator testbench in SAR mode with the integrator inputs held at -VR, 0 and +VR differential, offset
       spread at most 0.3 SAR LSB at ss_cold and ff_hot. The residue testbench.
   * - 14
     - A latch with a strobe-driven tail regenerates inside one time step, so decisions near 1 mV follow the
       simulator. With 0.95 mV (0.28 SAR LSB) at the inputs and the conversion testbenches' settings (10 ns step,
       trtol = 1), the first of two equal decisions came out wrong at ff_hot for both signs, and right at a 0.5 ns
       and a 0.02 ns step. At tt and trtol = 7 the second of two equal decisions was wrong, and at ff_hot and
       trtol = 7 the latch was still unresolved 440 ns after the strobe. A 3 uV input at tt
       was decided wrongly at the 10 ns step and rightly at 0.02 ns (all run). Codes of the conversion
       testbenches can then move by 1 LSB13 with the step.
     - serious
     - Limit the first-stage tail current (for example a strobed tail of L = 1 um) so that integration and
       regeneration last at least 10 ns, longer than the converter run's step. Run the conversion testbenches at
       a step that the check below passes.
     - A comparator testbench case at plus and minus 0.5 mV and 1 mV in both modes, run at the converter's step
       and at 0.05 ns, with identical decisions required.
   * - 15
     - Set and reset of the SR latch can be asserted together and released together, which leaves d to a race.
       With exactly 0 V at the inputs (tt, 10 ns step) the latch stayed balanced for the whole 450 ns phase, both
       set inverters were high for 435 ns (run), which drives q and qn of the NOR latch low together. When the strobe ends both inputs of
       the NOR latch fall together, and its final state is set by numerical resolution just before STEP (SAR)
       or PH2 (incremental stage). The reported glitch of about 10 ns was not reproduced: with 0.1 ns steps and
       held inputs from 0.2 to 300 mV at tt, ss_cold and ff_hot, the losing output dipped to 0.93 V at the
       lowest and set and reset never overlapped (run).
     - serious
     - Make set and reset exclusive: set = NOR2(out1, inverted out2) and reset = NOR2(out2, inverted out1) into
       the NOR latch. The NOR2 threshold lies below the inverter's, so both can never be asserted. A latch that
       has not resolved by the end of its phase leaves d at its last value.
     - A comparator testbench case at 0 V and plus and minus 3 uV in both modes: d and db never both above
       VDD/2, d at a full level at STEP, and the same d at the converter's step and at 0.05 ns.
   * - 16
     - The comparator's noise is not in the noise budget. For a dynamic latch, vn^2 is about 4 kT gamma / (A C),
       with A the integration gain and C the integration node. At A = 3 and C = 5 fF (present integrator latch
       sizes) that is 1.1 mV rms at 70 C, 0.33 SAR LSB or about 40 uV at the input, as large as the 35 uV of
       quantisation noise. With the first stage of finding 12 (A = 10, C = 20 fF) it is 0.3 mV rms (hand
       calculation, an estimate, because ngspice devices are silent in transient).
     - minor
     - Budget the comparator noise beside the C5 kT/C and OTA noise, from a .noise estimate of the first stage
       labelled as an estimate, and size its integration node for at most 0.4 mV rms.
     - Rows sndr and sndr_stretch of the model testbench with the comparator noise term included.
