Design review
=============

The plan was reviewed twice by readers who had only the specification and the plan. The first review (R1 to R14) was answered by the second revision of the plan. The second review raised four cases (S1 to S4) against that revision. A review of the first whole circuit and its CI run raised D1 to D8, the first runs of the model bench raised D9, and a reading of the user documents against the benches raised D10. The table gives each failing case, its severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The Miller current lands on a bare N1, and above the Req zero the Miller branch is a conductance, so N1 and OUT form two integrators and the Miller loop has right-half-plane poles.
     - N1 is damped by part of the right folding source with its gate coupled to N1 (about 100 uS above 80 kHz). NMOS dampers on GP and GN and a 4.9 pF Cm2 damp the output stage. The node model is the design tool.
     - rows ``miller_loop_phase_margin`` and ``dark_miller_loop_phase_margin`` at every corner, ``scan`` at every corner, model test of the undamped case
   * - R2
     - serious
     - The outer phase margin at the first crossing looked healthy while the loop gain crossed 0 dB again with a poor margin.
     - Phase margin is the worst over every 0 dB crossing, and the Miller loop has its own break and row.
     - rows ``phase_margin`` and ``miller_loop_phase_margin``, tests of the crossing search with three crossings
   * - R3
     - serious
     - The Req zero sat on the code-32 crossing and the loop flattened near 0 dB above it, so the UGB ratio fell to 2.4 to 3.3.
     - K gm_s is 6.2 gm1 (K = 4, one sensing device 233 uS). UGB is read as the first 0 dB crossing.
     - row ``ugb_ratio`` at three corners, still open: the crossing runs (listed in pending)
   * - R4
     - serious
     - Req(0) left out 32 closed switches, and a PMOS buffer left the switches off at ss, -40 C.
     - NMOS common-gate buffer with X near 0.7 V, switches 40/0.45 (40 to 47 Ohm over corners), switch resistance counted in Req(0).
     - row ``ugb_ratio`` at ss_cold; the model benches fit Ra, Ri and the switch resistance from the Req bank at codes 0 and 32 at every corner
   * - R5
     - serious
     - A 32 to 0 code change pushes several pC of switch charge through the buffer into N1 and kicks the rail.
     - Half-size dummies driven by a minimum inverter from the inverted bit, beside the switch's own minimum inverter, so both charges move within about a nanosecond, and codes that change in the blanking time while the LEDs are dark.
     - own rows ``code_change_excursion`` and ``turn_on_error`` (scan bench), row ``frame`` through all 33 codes
   * - R6
     - serious
     - The sensing pair's offset reaches the input multiplied by K gm_s/gm1 and was missing from the budget.
     - Sensing pair of 900 um2 a side (PMOS, weak inversion), input pair of 96 um2 a side, every device its own instance.
     - row ``offset`` (30 seeded samples, both VREF values)
   * - R7
     - serious to minor
     - At 3.6 V the SCAN inverters and the output gate drive hold the full supply across one device.
     - Thick oxide for a 3.3 V supply plus 10%; no device may see more than VDD.
     - own row ``device_voltage`` at ff_hot, 3.63 V against 3.6 V after three recorded driver variants (design notes), recorded as out of reach and listed in pending
   * - R8
     - probably serious
     - In the 0.1 to 5 mA step the Miller network must deliver far more than its standing current, and the sensing pair leaves its linear range.
     - The common-gate path into the 1:K sink has no bound in the undershoot direction, so the injection rises well above its 10 uA standing current; the return step is printed.
     - rows ``undershoot`` and ``settling`` at three corners; the step bench prints the Miller current swing
   * - R9
     - minor
     - An undriven SCAN word leaves Req undefined and draws crowbar current.
     - A weak pull-up on every SCAN pin reads code 32; the code rises before the LEDs turn on and falls after they turn off.
     - own row ``undriven_scan``; the datasheet's pin section states that an undriven word reads code 32
   * - R10
     - minor
     - The zero formula counted Ra twice and used the sensing gm where the buffer's 1/gm belongs.
     - Z_IN = (1 + s Cc (Req + 1/gm_cb))/(s C_DMC), Req with Ra and the switches.
     - model tests of the zero and of the network against the closed form; row ``model_phase_margin`` from the model bench at every corner
   * - R11
     - minor
     - Signed figures fail a lone max, and slewing at code 32 is slow at power-up and on a reference change.
     - Figures are magnitudes. Power-up goes into code 0 with a longer first row, and VREF ramps in a dark row at code 0.
     - rows ``scan`` and ``frame``
   * - R12
     - minor
     - A 400/0.45 output PMOS loads N2 with 1.1 to 1.4 pF.
     - Output PMOS 250/0.45.
     - rows ``load_regulation`` and ``undershoot`` at ss_cold with VREF 2.7 V
   * - R13
     - minor
     - The noise estimate left out the folding sources and the Miller network.
     - Noise is taken from .noise over the whole buffer.
     - stretch row ``noise``; the model's noise integral has its own tests (tests/test_model_offset_noise.py)
   * - R14
     - note
     - The CI time count left out several short runs.
     - Each landing records its CI wall time.
     - CI log
   * - S1
     - serious
     - In the load step the Miller network needs over 100 uA while its class-A bias allows a fraction, so C_DMC collapses; biasing it for the peak would break the current and offset budgets.
     - The injection path is class AB in the undershoot direction (common-gate buffer into the 1:K sink), so no large standing current is needed. In the overshoot direction it stays class A, and the output-gate dampers' current limits keep the release fast (D2). The step bench prints both swings.
     - rows ``undershoot``, ``settling``, ``offset`` and ``quiescent_current``
   * - S2
     - serious
     - Before each full row the rail sits dark at code 32 with 20 pF, a point no stability row covered.
     - Own rows at 20 pF, code 32 and no load, both VREF values, every corner.
     - own rows ``dark_phase_margin`` and ``dark_miller_loop_phase_margin``
   * - S3
     - serious
     - The blanking time had no value, so a controller could light the LEDs before the rail recovers from a code change.
     - The README's matrix contract gives the row-change sequence: the row switch opens 0.5 us after the sinks stop, the code falls at 1.0 us, the next row's switch closes at 1.5 us, the code rises at 3.0 us and the LEDs turn on at 5.0 us, the least blanking time. The excursion of a code change alone and the error at every turn-on are gated.
     - own rows ``code_change_excursion`` and ``turn_on_error``, the latter still open (listed in pending)
   * - S4
     - serious
     - Model agreement could pass at 1.5 V alone, where the output PMOS stays saturated.
     - The model bench must cover all six load points at both VREF values in each corner, with Gm3 and the output conductance taken against load current and VREF.
     - row ``model_phase_margin``: the model bench runs the twelve points at every corner, with the driver's parameters at 0.1, 1 and 5 mA and both VREF values
   * - D1
     - serious
     - Every row's cathodes floated once its sinks stopped, so a row's capacitance and current left the rail within 100 ns. With dark rows held, each column keeps its 31 dark LEDs and the row's current decays into them instead, which changes every row-change event.
     - The matrix contract (row-change sequence, held or floating dark rows, sink capacitance, least blanking time, when the code may change) is in the README. ``benches/lib/matrix.spice`` has shared column nodes, row lines with their capacitance, hv PMOS row switches, hold devices and channel sinks. The six-row bench runs held and floating dark rows and reads each event in its own window, with two quiet full-scale code steps on a settled dark rail for the code change alone. The frame runs with held dark rows.
     - own rows ``code_change_excursion`` and ``turn_on_error`` (still open, listed in pending), rows ``scan`` and ``frame``; the turn-off rise and the turn-on dip are printed for both conditions
   * - D2
     - serious
     - The Miller injection fell only by its standing current in the return step, so the rail overshot 164 to 398 mV, and a full-row turn-off took the rail to VDD.
     - The output-gate dampers, which held the output PMOS on, sink through current limits, so the release of a full row peaks at 2.13 V instead of 3.28 V at typical. A class-AB injection was tried and dropped (design notes). The code falls 0.5 us after the row switch has opened, so no code below the map of a load on the rail occurs, and the decaying load of held columns is never seen at a lower code.
     - the step bench prints both injection swings and the return step; the six-row bench prints the turn-off rise for both conditions
   * - D3
     - serious
     - The load step settled in 22.2 us at ss_cold with VREF 2.7 V, through a pole-zero pair near 20 kHz, and in 21.7 us at ss, 105 C and 3.0 V.
     - Output PMOS 500/0.45 (from 250/0.45) with its replica, and Cm2 of 5.9 pF. For the hot crossing the output PMOS is now 640/0.45 with Cm2 of 7.6 pF, and RDP is 0.7 MOhm, which speeds the GP damper gate's return.
     - row ``settling`` at three corners; the step at the ss, 105 C, 3.0 V crossing by hand (17.7 us), the crossings record not yet rerun
   * - D4
     - serious
     - The Miller loop had 43.4 deg at the dark point at ff_hot.
     - Cm2 of 5.9 pF and a sensing tail of 17 uA, which lowers gm_s and the sensing pair's share of the offset.
     - own row ``dark_miller_loop_phase_margin``, row ``offset``
   * - D5
     - serious
     - The rail sat at VDD for the first 27 us after power-up at ss_cold, and no bench covered power-up with late IBIAS or an undriven SCAN.
     - A power-on hold keeps the output gates off for about 20 us after IBIAS arrives, with IBIAS applied after VDD is up. A rail forced to either supply and released returns at every corner, so no rail-stuck state is an equilibrium. Plain Newton still fails from zero, so the small-signal benches keep the transient operating point.
     - own rows ``startup_time`` and ``startup_excursion`` (1 us and 100 us ramps, both VREF values, every corner); the 1 ms ramp at typical in the crossings record
   * - D6
     - serious
     - The CI run took 1923 s on 8 cores, most of it in the Miller-loop bench, whose transient operating point ran three times.
     - One transient operating point per run (keepopinfo), both injections of the Miller loop in one sweep, a 60 us operating-point transient in the small-signal benches, and a frame with three rotating row lines. The Req bank's slow gate drivers, 544 of the buffer's devices, set about three quarters of every simulation, so each bit slice now has minimum inverters (7 devices instead of 17), and a transient operating point of one buffer takes 19 s instead of 48 s. The UGB bench runs its two codes in turn on one buffer, which halves its cost. The planted faults aim at single short runs.
     - the CI wall time printed by ``.ci/run``: 1591 s on a clean clone against 1500 s before the model benches joined, 1788 s with them (2026-12-24); the configurations now run side by side, and seven cheaper routes to the operating point were tried and dropped (design notes), so ``ci-time`` stays in pending
   * - D7
     - minor
     - The README's results table was a placeholder.
     - The table holds each row's worst figure over the corners, with the run that made it and the netlist (schematic or extracted core).
     - README
   * - D8
     - minor
     - The output noise was 106 uVrms at typical against the stretch row's 100.
     - The contributions by device are in the design notes. No reduction was found that costs no other row, so the stretch row stays missed.
     - stretch row ``noise``
   * - D9
     - serious
     - The model bench compared only the outer loop, so the model's Miller loop, which set the grid's worst margin (42.8 deg at code 32 with two LEDs at tt), was never checked against the transistors, and no planted fault moved a model figure.
     - The model bench also simulates the transistors' Miller loop at the twelve points (current injection at the MIL/FR break, FB held by taking off its share measured in the outer run), and its figure is the larger difference of the two loops. The node model's sensing pair gained its tail node and capacitances, and the gaps in the second stage and at OUT were closed (design notes). A slip of Cm2 to a tenth is planted.
     - rows ``model_phase_margin`` and ``model_grid_phase_margin`` at every corner; fault ``tests/faults/cm2_width.patch`` fails ``model_grid_phase_margin``. On the circuit of 2026-12-24 the model is within 3.33 deg of the transistors at every corner; its block runs hold VBP and IBIAS with ideal sources, listed in pending
   * - D10
     - minor
     - The documents claimed the start-up bounds for IBIAS arriving with VDD, and named neither the IBIAS source nor what the quiescent current counts.
     - Start-up bounds claimed only for IBIAS after VDD; the source named.
     - README and datasheet
