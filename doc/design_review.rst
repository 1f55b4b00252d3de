Design review
=============

The plan was reviewed against the specification before any block was designed. Each finding was worked as a
concrete case (headroom, range, stability and start-up at the worst corner, the controller's sequences, and the
CPU time of the longest run), and the plan was changed before design work started. The table keeps the result.
The last column names the run that covers each line; where that run does not exist yet, the line says so, and the
item stands in ``signoff/pending``.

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
