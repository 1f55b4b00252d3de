Design review
=============

The plan was reviewed against the specification before any block was designed. Each finding was worked as a
concrete case (headroom, range, stability and start-up at the worst corner, the controller's sequences, and the
CPU time of the longest run), and the plan was changed before design work started. The table keeps the result.
The last column names the run that covers each line; where that run does not exist yet, the line says so, and the
item stands in ``signoff/pending``.

Rows 12 to 16 come from working the change to one shared comparator through before it was designed. Their
figures come from small scratch decks on the kit's models (schematic, ideal sources) where they say "run", and from
hand calculation elsewhere. Rows 17 to 24 are faults found later in the landed design, and rows 25 to 27 come from a
second reading of the plan, each worked as a case. Row 28 is a change to the controller's clocking, row 29 a
change to the OTA's compensation and row 30 the controller's clock gates, each worked through by a reviewer who had
no part in it. Rows 31 and 32 are faults found in the reset networks once the drawn intcap was extracted.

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
     - Project row bias_settle_cycles at every corner. Row logic_bench (bench ``logic``) checks the 32-cycle wait
       after every reset and every mode change, on the controller's RTL with the real-number model.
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
     - Row logic_bench checks every CLKA high and low time against half the source period through switches both
       ways, on the RTL. Not covered yet: the gate-level run of the routed controller comes with its flow.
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
   * - 17
     - One tt conversion took 268 s on one machine and 458 s on another, and over 540 s with eight runs side by
       side, so the whole sign-off needed about 360 core-minutes and ran into the convert bench's time limit on
       the slower machine. A 50 us record counted about 400 accepted time points a microsecond, most of them
       20 ps steps forced by the default 10 fC charge floor of the truncation-error check on every minimum gate
       at each clock edge, and about six Newton iterations a point.
     - serious
     - The conversion decks raise the charge floor to 100 fC, which leaves the integrator's charges under the
       relative tolerance, and allow a 50 ns step between edges (200 ns at 125 kHz). The residue of a tt
       conversion moved by 1.1 mV against a run with a 1 fC floor. The trapezoidal rule is damped
       (``xmu=0.3``), because its ringing on the logic nodes let the comparator's latches change state within
       one step at that floor (comparator note). Every bench's ``minutes`` follows the measured time with eight
       runs side by side.
     - The CI log's run times and the README's measured conversion time.
   * - 18
     - The comparator held two regenerative comparators that shared only the SR latch, where one latched
       comparator is asked for, and d glitched for about 10 ns after most strobes that kept their value.
     - serious
     - One double-tail latch with its input chosen by SEL in front of it, and set and reset made exclusive
       (rows 12 to 16).
     - Project rows comparator_wrong_decisions and comparator_glitches at every corner; bench ``residue``.
   * - 19
     - At ff_hot the static error grew with the input (13 LSB13 at -0.7 and +0.8 VR, 17 near -FS), the same at
       125 kHz, so the incremental stage lost gain at 70 C.
     - serious
     - The cause was charge injection that followed D: when the C5 summing switch opens, part of its channel
       charge goes to the summing node, and that part depends on how firmly the input plate is held. VRP was
       held by a 2 um PMOS (3.8 kOhm at ff_hot) and VRN by a 2 um NMOS (0.7 kOhm), so the error acted as a
       reference error, which the inversion does not cancel. Both VRP switches are now 6 um, and the residue
       error at +0.8 VR at ff_hot fell from 9.7 to 0.05 LSB13 (integrator testbench, schematic).
     - Project row integrator_dc_error (integrator alone, at -0.7 and +0.8 VR, both modes, every corner);
       row static_error.
   * - 20
     - The OTA rows were taken with ideal bias sources and ideal capacitors for the SAR bottom plates, and the
       settling bench left the outputs unloaded while its two integrators shared one pair of input resistors.
     - serious
     - ``ota_ac`` biases each OTA with the current that a transient of the bias cell and the clock generator
       gives at that rate and corner; ``step`` runs both cells itself. The outputs carry the sardac and
       comparator cells in their sampling state, and each integrator has its own sources.
     - Rows ota_gain_fast to cm_pm_slow and project row settle_error_pct at every corner.
   * - 21
     - The leaf schematics were grids of devices with a label on every pin, written by a generator, so no
       designer could read a circuit from them.
     - minor
     - The OTA, CMFB, intcap and comparator are drawn by hand, each matched against the device list that it
       replaced with netgen before the list was removed.
     - ``make schematic-check``; the drawn cells' own sign-off configurations.
   * - 22
     - The 125 kHz phase margin at ff_hot was 63 degrees and the CM loop's 51, and extraction adds capacitance
       at the first-stage and output nodes.
     - minor
     - The OTA and CMFB are drawn with their wire loads taken from extraction, and the OTA rows are judged on
       the extracted cells.
     - Rows ota_pm_slow and cm_pm_slow on the extracted OTA and CMFB.
   * - 23
     - One input between +0.9 and +1 VR gave a code 51 LSB13 low, with a residue of -674 mV, outside the SAR's
       range. The counter came out 2 lower than an ideal loop, as one decision counted otherwise than it acted
       would make it, and the same deck run outside sign-off converted within 7 LSB13. With exactly balanced
       integrator outputs both set inputs of the NOR latch stayed high through the phase (row 15), so d was
       left to numerical resolution when the strobe ended.
     - serious
     - Exclusive set and reset (row 15): an unresolved latch leaves d as it was, so the reference switches and
       the counter see the same decision. The damped trapezoidal rule of row 17 keeps the solver from changing
       a latch's state within one step.
     - Project row static_error_fullscale at +0.95 VR at tt. ``make sweep`` converts the whole range at tt;
       its steps of 0.01 VR from 0.9 to 1 VR at both ends gave errors within 1 LSB13 with the new comparator
       (conversion testbench note), and its coarse steps were not run (listed).
   * - 24
     - The C5 summing-plate switches are wide transmission gates instead of the bootstrapped switches of the
       plan, which could leave charge on C5 at the slow crossings.
     - minor
     - None yet. The crossing runs of the step bench decide whether the gates settle within settle_error_pct at
       every crossing, or whether the bootstrapped switches are built.
     - Project row settle_error_pct at every corner; ``make crossings``, not run yet (listed).
   * - 25
     - After a change from 125 kHz to 1 MHz the bias branches must rise eightfold from about 10 nA, with the
       start-up circuit off, and no bench changed MODE.
     - serious
     - The bias bench switches its clock from 1 MHz to 125 kHz and back, and bias_settle_cycles takes the worse
       direction, which is the change to 1 MHz (17 cycles at every corner against the 32-cycle wait). The
       sequencer starts the wait when it acknowledges the new mode, and the divider follows within two cycles.
     - Project row bias_settle_cycles. ``make convert-after-mode-change`` converts right after a change from
       125 kHz to 1 MHz at every corner, outside CI for its cost (0 to 1 LSB13 at +0.8 VR).
   * - 26
     - After a supply ramp the summing nodes and outputs sit near 0 V, where the NMOS input pair is off and the
       CMFB can only lower the sink current, so the first code after power-up could be wrong.
     - serious
     - The OTA's latch detector pulls both first-stage nodes down whenever its CM control falls well below its
       working level, which lifts the outputs, and C3 is shorted through the reset and the bias wait.
     - Project row first_code_after_ramp: one conversion from a 10 us supply ramp at ss_cold (4 LSB13 at
       +0.8 VR in a ``signoff sim`` run of this change).
   * - 27
     - Ripple at half the clock has one edge a cycle, and the supply bench placed every edge at CLK rising,
       far from the sampling edge at PH1 falling and the SAR strobe at PH2 rising.
     - serious
     - The supply bench places the edges at CLK rising for -0.7 and +0.8 VR, 2 ns before CLK falls (just
       before PH1 falls) for -0.2 VR and 20 ns after CLK falls (just before PH2 rises) for +0.3 VR, each in
       both polarities.
     - Row supply_rejection at ss_cold and ff_hot (1 LSB13 at ss_cold, -0.2 VR and at ff_hot, +0.3 VR in
       ``signoff sim`` runs of this change).
   * - 28
     - A reset shorter than about three STEP cycles left the sequencer's mode acknowledge unknown in simulation
       (CLKA stopped) or stale in silicon (CLKA back at the old rate for a few cycles after release), because
       the divider took the acknowledged mode as soon as RST_N rose.
     - minor
     - The divider keeps following the synchronised MODE after release until the synchronised acknowledge agrees
       with it, and the sequencer reloads its acknowledge in every wait and output cycle. A review of this change
       found one case left: a stale acknowledge that equals a MODE changed within the handover ends it early, so
       CLKA runs a few cycles at the rate that MODE left. No CLKA pulse is then shorter than half a period, at least
       29 of the 32 wait cycles run at the new rate (24 are needed), and the controller before the change did the
       same, so it is left as it is. The divider now follows MODE for up to about three STEP cycles past the
       release, where the plan said only while RST_N is low.
     - Rows logic_bench and logic_reset (bench ``logic``), and ``make runt-clka`` on the routed netlist. The
       review's own random run of 2,100 waits found no CLKA pulse under 498 ns.
   * - 29
     - A fixed nulling resistor can't follow gm6 over the 8x bias change. Reset margin was 27 deg.
     - serious
     - Bias-tracking MOS nulling element. Review: a large 125 kHz step cuts it off, briefly firing kick.
     - Rows ota_pm_fast, ota_pm_slow, settle_error_pct.
   * - 30
     - With the routed controller counted, the converter drew 27.3 and 5.30 uW. Review: gated synchronisers raced
       the slow enable.
     - serious
     - Four clock gates, small trees. The slow enable samples a falling-edge copy.
     - Rows power_fast, power_slow, logic_bench; ``make runt-clka``.
   * - 31
     - With intcap extracted, reset margin was 59.0 deg at ff_hot, 1 MHz.
     - minor
     - Empty channel tracks beside intcap's outputs and summing nodes, C5's bottom-plate bus moved out, 2.4 um nulling devices.
     - Rows reset_pm_fast, reset_pm_slow, settle_error_pct.
   * - 32
     - Extracted intcap: reset margin 53.2 deg at ss_rc_low, 1 MHz; SR has 54 kOhm at VCM. Low-threshold SR met it, outside the device list.
     - minor
     - SR stays standard; a test guards the device list.
     - Listed crossings_drawn rows; test_device_kinds.
