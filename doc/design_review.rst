Design review
=============

The plan was read by reviewers who had only the requirements and the plan, and each fault below
was shown with a failing case before any design work. A second reading of the plan added cases
S1 to S6. The table gives the fix that was made and the bench, row or run that covers it. A case
marked open is listed in ``signoff/pending`` with its reason.

Two parts of the built circuit differ from the plan, and the cases that touch them were checked
again against the circuit as built. The summer runs both input pairs at constant current and
sets the weights with Gilbert quads above them, because weighting the tails made the load on the
integrator change with the phase (S4). The integrator has no tail source: its input pair is split
into binary-weighted segments at one current density, each with its own source switch, and the
code switches segments together with matched pmos load cells (R3, R6, R7).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the calibration tone the OTA pair sees 120 mV differential peak and compresses, so a
       search on large-signal amplitudes leaves the small-signal Q high.
     - blocks a row
     - Imbalance is defined small-signal at the returned code. The cal bench runs AC at that code
       in the same ngspice run. The integrator runs at one overdrive at every code.
     - rows function and function_mismatch (cal); imbalance and imbalance_band (model, with the
       integrator's compression at the tone from the model's compression bench); core figure
       ``compression_db``
   * - R2
     - Detector matching and RF loading cannot both be met with static matching.
     - blocks a row
     - The comparator's preamplifier stores the offset of both detectors and itself while en is
       low with no tone. Each detector puts at most 50 fF on its RF nodes.
     - function_mismatch (cal, 4 samples, worst 0.36 dB in the CI run of commit a58b513);
       detector_decisions (detector); imbalance and imbalance_band (model, 20 samples at each
       corner)
   * - R3
     - With the output common mode equal to the balun's, the pmos load cannot be cascoded and
       Gm Ro is about 16.
     - blocks a row
     - The output common mode sits about 0.4 V below vdd. The nmos side is a regulated cascode
       with single long pmos loads. Gm Ro at code 31 is 31, 33 and 21 (tt, slow, fast) in the core
       bench of the CI run of commit a58b513.
     - quadrature (core) at every corner; core figure ``gm_ro_31``
   * - R4
     - The 10 MHz clock samples the detector ripple at one fixed RF phase.
     - risks a row
     - Each detector has an RC filter near 6 ns.
     - function (cal); ``make clock-phases`` (tt, commit ecc95e9), run outside CI: code 14 with
       0.330 dB at all four clock-to-LO phases
   * - R5
     - A mid-supply steering reference starves the summer's tail at the slow corner.
     - risks a row
     - vctrl reaches a degenerated steering pair through a resistive level shift, and the steering
       sets the quad control lines rather than the tails.
     - phase_gap and gain_min (sweep) at slow
   * - R6
     - Gm drifts past the DAC range at the crossings of process and temperature.
     - risks a row
     - The integrator's pair is biased from a constant-gm cell whose reference device has the
       pair's length and current density.
     - core figure ``best_code`` at every corner; crossing runs are open
   * - R7
     - The search leaves up to one LSB, and low codes have larger steps.
     - risks a row
     - A half-LSB segment turns on with done. Every segment runs at one density, so the Gm step is
       one unit at every code.
     - function (cal); logic_bench (every balance point, the returned code and done); imbalance
       (model)
   * - R8
     - Each code step moves the Q common mode, and the Q detector holds it.
     - risks a row
     - Each code segment switches a matched pmos load cell, and the common-mode loop is fast.
     - cmfb_stability (cmfb); cal figure ``q_cm_step_mv``
   * - R9
     - Nothing said how soon after power-up en may rise, and a failed operating point becomes a
       transient one silently.
     - verification gap
     - The datasheet gives the minimum time. The cal bench checks its starting point and that
       nothing moves before en rises.
     - startup; cal operating-point checks
   * - R10
     - The logic's reset and enable edges were undefined.
     - verification gap
     - en low clears the synchroniser and the search at once (code 16, done low).
     - logic_reset (Icarus); logic_bench (en pulses of 1 ns to 1 µs, en falling at each decision,
       en within 1 ns of both clock edges, a constant comparator), under Icarus and Verilator
   * - R11
     - The CPU budget did not close.
     - verification gap
     - Benches are timed one by one, and the whole run is recorded. The planted model fault is
       aimed at a row without mismatch samples, which runs once a corner.
     - CPU table in the README; the whole CI run of commit 70490f4 took 1,556 s of wall time and
       its husvec run 177 CPU-minutes, which closed ``cpu_time``
   * - S1
     - A DC-coupled integrator amplifies its input offset by Gm Ro and pushes a load out of
       saturation.
     - risks a row
     - The OTA inputs are AC-coupled, and each output feeds back to the gate that drives it
       through a large resistor, which nulls the differential DC offset.
     - cal figures ``op_q_offset_mv`` (at most 22 mV) and ``quadrature_error_deg`` (at most
       0.52°) in the four mismatch runs of the CI run of commit a58b513
   * - S2
     - A StrongARM latch cannot store its own offset, and no preamplifier was planned.
     - blocks a row
     - An auto-zeroed static preamplifier with output offset storage comes before the latch.
     - function_mismatch (cal)
   * - S3
     - A restart with the LO on stores the I/Q difference as comparator offset.
     - risks a row
     - The datasheet requires every en-low period, restarts too, to be free of tone and to last
       at least 300 ns.
     - ``make restart`` (cal bench, restart case, tt, commit ecc95e9), run outside CI: the second
       calibration returns code 14, as the first, with 0.330 dB of imbalance
   * - S4
     - The summer's Q pair changes the integrator's load with vctrl.
     - risks a row
     - The summer's input pairs run at constant current with neutralised inputs, and the cal bench
       reports the worst imbalance over vctrl.
     - function (cal, worst of three vctrl values)
   * - S5
     - Detector gain mismatch and comparator noise are missing from the imbalance budget.
     - risks a row
     - The model carries each detector's lift and exponent, measured with the tone on the
       detectors as the top level wires them, the comparator's residual threshold after offset
       storage, and a seeded noise source sized from ``.noise`` of the detectors and preamplifier.
     - imbalance and imbalance_band (model, 20 samples at each corner); imbalance_nominal and the
       planted fault fault_circuit_model (Q detector on one input)
   * - S6
     - Calibration may start while the bias is still settling.
     - risks a row
     - The datasheet requires en to stay low for at least 600 ns after the supply is valid,
       which covers the 500 ns start-up limit and the offset storage.
     - ``make ramp`` (cal bench, ramp case, tt, commit ecc95e9), run outside CI: code 11,
       imbalance 0.164 dB

Review of the circuit as built
------------------------------

The first whole circuit was read again against the specification, its netlists and its
benches, and run outside CI at the crossings of the ranges and under another mismatch draw.
Cases A1 to A8 came from that reading. The figures name the bench, corner and commit of the run
that gave them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The noise figure was referred to the source at the simulation temperature. Referred to
       290 K the fast corner read 11.19 dB.
     - blocks a row
     - The measurement refers the excess noise to 290 K, with tests at hot and cold corners. The
       balun's sink gate is filtered, and the integrator runs at twice its current and
       capacitance. The noise bench prints the three largest contributors at the worst state.
     - noise_figure at every corner (9.33 dB at tt and 10.25 dB at fast in the CI run of commit
       efd61eb, with the schematic core). With the extracted core the hot crossings read 11.46
       and 11.47 dB (``make crossings`` benches, commit 8d6c605), and 10.25 and 10.24 dB with
       the doubled CS balun of commit 8c4c6b6 (Verification outside sign-off), which closed
       ``noise_at_hot_crossings``
   * - A2
     - The constant-gm core and the pair's replica were small, and the code range did not cover
       the slow-hot crossing under mismatch.
     - blocks a row
     - The core devices and the replica are ten times larger and the core has a cascode against
       supply. With the extracted core the nominal best code spans 5 (fast, -20 °C) to 24 (slow,
       85 °C) (``make crossings`` benches, commit 8d6c605), inside the 4 to 27 allowed.
     - core bench under eight mismatch samples at slow (codes 20 to 24) and fast (6 to 8), commit
       4b15f01, whose circuit 8d6c605 keeps; an earlier slow sample on the schematic core reached
       code 31 (commit d1f07a2)
   * - A3
     - The cal transient's time step might bias the search.
     - raised, not shown
     - The cal bench prints the tone's Q/I at the returned code and its difference from AC.
     - cal figures ``tone_ratio_db`` and ``tone_minus_ac_db`` (-0.11 dB at tt, commit e1d79f8)
   * - A4
     - An LO that arrives before en is stored as offset.
     - risks a row
     - Muted pmos followers first pushed the calibration out of range at slow. A pmos switch
       across each detector's gates now mutes them while en is low (case L2).
     - detector_threshold_lo; ``make lo-timing`` at tt, slow and fast
   * - A5
     - Gm·Ro at code 31 fell to 18 at fast, 85 °C and 1.08 V.
     - blocks a row
     - The cascode gates sit 0.08 vdd below vdd, the cascodes are wider, and a small device
       driven from the opposite output cancels part of the output conductance.
     - gm_ro at every corner; crossings in ``make crossings``
   * - A6
     - The detectors convert the tone with little gain, so the latch offset and the leak of the
       stored offset cost codes.
     - blocks a row
     - The preamplifier has two stages, each with its offset stored, so the latch offset is
       divided by both gains. The detectors are unchanged, so their RF load is too.
     - detector_threshold (8 samples at tt, within ±0.0625 dB at commit e87d632);
       function_mismatch
   * - A7
     - The balun's replica servo and the integrator's offset loop had no stability figure.
     - verification gap
     - Both loops are broken for AC at their high-impedance node and measured like the
       common-mode loop.
     - servo_stability and offset_loop_stability at every corner
   * - A8
     - The detector bench fed the detectors and comparator from ideal currents.
     - verification gap
     - The bench takes the bias block and the 50 µA reference.
     - detector_decisions

Review of the signed-off circuit and of the work past it
--------------------------------------------------------

The circuit that met every row was reviewed again, from its netlists, its calibration trace, the
open items and reruns of cases that CI does not run, and the work past the specification was read
against the plan before it was built. Cases L1 to L4 came from the first reading and N3 to N5
from the second. N6 and N7 came from building the gain control, whose plan cases N1 and N2 are
met on its own line.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The search decided 50 ns after each code step, while the Q path was disturbed for about
       80 ns. At tt it returned code 14 with 0.33 dB where the search on the small-signal ratios
       gives 12, and a supply-ramp start returned 11.
     - risks a row
     - The comparator evaluates on the falling edge and its delayed copy of clk clocks the logic,
       so each code is held about 90 ns before it is judged. The delay is long enough for a latch
       input of a fraction of a millivolt to resolve. The detectors' gate resistors are 2.5 kΩ, wide
       for matching, so they pass less of the output common mode's slope after a step, and the
       pair gates recover from a step's kick through 20 kΩ in place of 40 kΩ. At slow the cal
       bench still returned two codes above the small-signal code until its transient moved from
       gear to trapezoidal integration: gear's error damped the tone at the rectifying
       detectors, and the slow calibration now returns the code next to the small-signal one.
     - cal_code at every corner and cal_code_mismatch
       on the four samples at tt; logic_bench
       (cases for the decision order and a late comparator); ``make settling``,
       ``make restart``, ``make ramp``
   * - L2
     - A running LO during en low was stored as offset, and a restart with the LO running
       returned 0.71, 0.92 and 1.43 dB at tt, slow and fast.
     - blocks a row in use
     - A pmos switch across each detector's gates, driven by en, mutes the detectors while en is
       low. The coupling capacitors grew to 75 fF to win back the gain that its off capacitance
       costs.
     - detector_threshold_lo at every corner; planted fault mute_gate_on_vdd; ``make lo-timing``
       at tt, slow and fast
   * - L3
     - The noise figure missed 11 dB at both hot crossings with the extracted core.
     - blocks a row at the range's edge
     - The balun's CS device is doubled into half the load, and the CG device runs at 2 mA into
       150 Ω with the same match. The delay capacitor on bp is gone and a trim on bn balances
       the phase.
     - noise_figure at every corner; ``make crossings`` (all five crossings); phase_balance
       in the balun's configuration
   * - L4
     - CI took 2,416 s of wall time on 8 cores against 30 minutes.
     - verification gap
     - Each bench's CPU time was measured and the largest costs cut: a 1 TΩ shunt on every node
       of the whole-circuit decks gives the comparator's open storage nodes a DC path, so the
       slow corner's operating points no longer fall back to the transient operating point;
       the benches that need only the calibrated code search it by AC over the five codes
       that the search tries, not all 32; the cal and detector transients integrate by the
       trapezoidal rule. The README keeps a CPU budget per bench.
     - the wall time that ``make check`` prints for each configuration, recorded per landing:
       1,556 s for the whole CI run of commit 70490f4 and 177 CPU-minutes for its husvec run
   * - N3
     - A decision at the end of the period still reads the path through about 30 ns of detector
       and preamplifier lag.
     - risks a row
     - The later decision with the detectors' shorter gate time constant, which removes most of
       the slow part of the error that the comparator sees.
     - cal_code; ``make settling``, which prints the comparator input at each decision against
       its value 1 µs after the step
   * - N4
     - The balun's CG noise already cancels at the differential output, so the first remedy of
       the plan aimed at the CG device's headroom.
     - plan error
     - The CS device and its load were scaled. A CG gate below vdd was measured and made the
       noise worse.
     - noise_figure; the crossing record
   * - N5
     - The work past the specification adds rows and benches to a CI run already over its time.
     - verification gap
     - New rows are short benches (detector_threshold_lo on its own 875 ns deck, the code search
       inside the cal run), and long runs are make targets.
     - the wall time of the whole CI run
   * - N6
     - Sign cells that cross their gate lines use a different strong transistor in each state, so
       at the I and Q vectors, where one quad carries the output, the cells' mismatch does not
       average. Under the 4 mismatch samples at tt the law's RMS error is 0.095 to 0.27 dB.
     - blocks the new mode
     - None yet. Longer or wider quads help little, because the kit draws a 2 nm length error for
       each instance whatever its size, and a cell that dumps at low gain did worse.
     - gain_error_mismatch on branch ``gain``
   * - N7
     - The cells add 144 transistors to every whole-circuit transient and operating point. The
       husvec run takes 273.6 CPU-minutes and 2,270 s of wall time with them, against 176 and
       1,447 s without.
     - blocks the new mode
     - None yet. A dump copy or thermometer cells need more devices, not fewer.
     - the wall time of the husvec run, in ``make check``
   * - C1
     - The whole circuit took 821 ns at tt and 1157 ns at slow to start: the balun's bias settled
       late, and its step passed through the integrator's input coupling.
     - blocks a row
     - Faster CG gate filter and CS bias feed, and servo loads with headroom on a 50 µA tail.
     - startup on the whole circuit at every corner; ``make crossings``
   * - C2
     - The flow launched cmp on the logic clock's rising edge with 20 ns of input delay, where it
       arrives 44 to 47 ns after it, so no slack timed the comparator's path.
     - verification gap
     - cmp is launched on the falling edge of clk and captured on clk_cal with its delay.
     - flow_cmp_setup (flow)
   * - C3
     - The datasheet let a user take the calibrated imbalance to hold after a supply move, and the
       figures to hold for Magic's finger-by-finger netlist; neither holds.
     - verification gap
     - The datasheet asks for a new calibration after the supply moves, and both documents name
       the finger-merged netlist.
     - the datasheet's Calibration and Results sections
