.. ===========================================================================
.. design_review.rst: review findings against the Celer-Rail plan
.. ===========================================================================

=======================================
Celer-Rail design review findings
=======================================

1. Findings against the plan
============================

The plan was reviewed before design work, by reviewers who saw only the
specification and the plan. A second review of the same documents followed.
Each finding below names the case that fails, its severity, the fix or the
reason for none, and the test or run that now covers it. Runs named here are
``signoff run signoff/celer_rail.toml`` rows unless a test file is named.

The table below lists the findings of the first review (DR) and the second (R2).

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - Cc loop (vout, Cc, nodea, mirror, EA output, M13, gate, MP) unstable
       at 5 mA with 0 pF and at 100 pF, ff_hot worst.
     - serious
     - C1 set by M13's gate area, folded branches of several uA, Cc loop
       budgets in the plan.
     - ``phase_margin`` at eight points and three corners, measured in the
       gate wire; ``ringing_0pf`` (20 uA step at 0 pF, no load and 5 mA, tt),
       which fails on sustained ringing.
   * - DR-2
     - Double injection at fb sees the Cc loop closed inside it and misses
       a second unity crossing.
     - serious
     - Injection in the gate wire between celer_core and celer_pass, which
       both loops cross; smallest margin over every unity crossing.
     - ``tests/test_measure_loop.py``: a known two-pole loop through the
       bench's probe and measures, within 2 degrees of the hand value;
       pickers fed unequal crossings in both orders. The planted fault
       ``cc_on_nodeb`` (Cc on the feedback side) fails ``phase_margin``.
   * - DR-3
     - nodea rides on vin if pc follows vin, and rejection falls to the
       loop alone.
     - serious
     - pc generated against vss in celer_bias.
     - ``psrr`` rows; the psrr bench prints ``nodea_100k_db``, the ripple
       at nodea relative to vin.
   * - DR-4
     - With a current-sink load the open-loop path is close to 0 dB, so
       rejection is about the loop gain.
     - serious
     - Loop gain at 100 kHz is the design target at 100 uA.
     - ``psrr_100k`` at three corners; the stability bench prints
       ``unity_mhz`` and ``loop_100k_db`` at every point.
   * - DR-5
     - MP in triode at 5 mA with 250 mV across it ruins DC rejection.
     - serious
     - MP at L 0.18 um sized for gm/gds of at least 10 at ss, -40 and 85 C.
     - ``psrr_dc_100u``, ``psrr_dc_5m``, ``psrr_dc_spread`` at three corners.
   * - DR-6
     - Dropout binds hot at ss, where the pfet threshold rises at short L.
     - serious
     - MP, Ma and M13 sized at ss for both temperatures.
     - ``dropout`` at ss_cold, -40 and 85 C.
   * - DR-7
     - Ideal 5 mA sinks in start-up and dropout pull vout to unphysical
       voltages.
     - serious
     - Resistive loads (1.4 V / iload) in start-up; a sink that fades out
       below about 0.3 V in dropout.
     - ``startup_*`` and ``dropout`` rows; every bench post-processor fails
       on a transient operating point in its log.
   * - DR-8
     - No-load gate-node and output-stage poles fall outside the plan's
       ranges.
     - serious
     - I_div/N of at least 1 uA, N at most 10, divider 10 to 20 uA.
     - ``phase_margin`` at iload 0, every corner.
   * - DR-9
     - The quiescent split does not survive the loop fixes.
     - moderate
     - Budget of 35 uA against the 40 uA row; the 25 uA stretch row is
       printed only.
     - ``iq`` and ``iq_stretch``.
   * - DR-10
     - Source resistance distorts the DC benches.
     - minor
     - 0.5 ohm supply resistance, supply read at the vin pin, one source a
       regulator in the psrr bench.
     - The benches as written.
   * - DR-11
     - Power-down leaves M13's gate floating.
     - serious
     - Clamp the EA output to vss in power-down (celer_clamp, with the
       pass gate to vin); celer_bias clamps every bias gate to its rail and
       start to vss, which holds the start-up branch off.
     - ``wakeup`` bench at every corner, at 0 and 5 mA: project rows
       ``wake_ready_margin``, ``wake_overshoot`` and ``iq_power_down``.
   * - DR-12
     - Wake-up not defined against a supply or a clock.
     - moderate
     - Controller, clock input and drivers on vin. Enable releases the
       clamps at once; ready follows a count of 64 clock cycles, taken from
       the slowest wake-up (33.95 us at ss_cold, no load) with 30 us of margin.
     - ``logic`` bench (``logic_bench``, ``logic_reset``); ``wakeup`` bench
       with the controller co-simulated in Icarus and the drivers of
       celer_drive on vin.
   * - DR-13
     - Three trim bits have no middle code.
     - moderate
     - Eight segments, code 100 at the midpoint.
     - ``trim`` bench (project rows ``trim_step_min`` and ``trim_step_max``
       at every corner); the logic bench checks the reset code 100; the
       accuracy row runs at code 100.
   * - DR-14
     - A late reference leaves the output undefined.
     - minor
     - Hold the regulator in power-down until vref is valid: celer_ctrl's
       ``vref_ok`` input holds ``pd`` high.
     - ``logic`` bench (vref_ok late, vref_ok dropping); one run of a
       scratch copy of the wake-up bench with vref at 30 us and vref_ok at
       35 us after a 10 us supply ramp, recorded in the datasheet's notes
       (output below 9 mV until vref_ok at every corner). It is not a row.
   * - R2-1
     - The no-load budgets cannot give 50 degrees at both 0 and 100 pF at
       the plan's loop bandwidth.
     - serious
     - See Section 2.
     - ``phase_margin`` at iload 0; ``psrr_100k``.
   * - R2-2
     - Phase margin can collapse at load capacitors between 0 and 100 pF.
     - serious
     - Project row ``phase_margin_mid_cload`` at 3, 10 and 30 pF for every
       load current, held to 50 degrees.
     - ``phase_margin_mid_cload``.
   * - R2-3
     - A short enable pulse drops the output while ready stays high.
     - serious
     - The controller must clear its wake-up counter and ready
       asynchronously on enable low and synchronise only their release;
       its bench must add a pulse shorter than a clock period and a
       stopped clock.
     - ``logic`` bench: en pulses of 100 ns, 3 ns and 1 ns during a count,
       and en pulses with the clock stopped low and high; planted fault
       ``ready_not_cleared``.

2. Loop bandwidth at no load
============================

The second review found that the plan's 3.5 MHz floor on the main loop's
unity-gain frequency cannot coexist with 50 degrees of margin at no load, at
both 0 and 100 pF, within the 40 uA quiescent limit. The first transistor
circuit confirms the case. With the plan's sizes the eight locked points had
margins between -118 and -30 degrees at tt (schematic, single run of the
stability bench at tt).

The floor has been dropped. The present circuit runs 0.5*gm1/Cc at 0.65 MHz at
tt and raises C1 to 6 to 8 pF with M13's gate area, with N = 2 for a no-load
gate pole of 13.5 MHz at ff_hot; these three figures come from schematic
operating points of the whole regulator at tt and ff_hot. In the whole
sign-off run (schematic) every point is stable, but the worst margin is 21.1
degrees (ff_hot, no load, 0 pF), and the rejection at 100 kHz and 100 uA is
29.2 to 34.5 dB over the corners (met at tt and ff_hot). The case therefore
stays open, and both rows stand in the pending list. The trade-off and the
recorded attempts are in the design notes, Section 2.

The rows below record the status of each second-review case.

.. list-table::
   :header-rows: 1

   * - Case
     - Status
   * - R2-1
     - Fixed for the margin: with the load-tracking bias (Section 4) the
       no-load points hold 50 degrees at 0 and 100 pF at every corner. The
       rejection at 100 kHz that the floor was meant to give stays open
       (``psrr_100k`` in the pending list).
   * - R2-2
     - Fixed: ``phase_margin_mid_cload`` (3, 10 and 30 pF at every load and
       corner) is met with the drawn core.
   * - R2-3
     - Fixed: celer_ctrl clears its count and ready asynchronously on
       enable low, and the logic bench's short-pulse and stopped-clock
       cases hold (``logic_bench``).


3. Review of the amended budgets
================================

The budget changes of Section 2 (no floor on the loop bandwidth, Cc of 4 pF,
C1 of 6 to 8 pF from M13's gate, N = 2, the amplifier's new currents) were
given to one fresh reviewer together with the specification and the plan. The
reviewer worked by hand and saw no circuit or result. The summary handed to
the reviewer gave the top sources' nominal unit currents (10 uA a side) where
the circuit draws 6.1 uA at tt; finding A-3 follows from that slip.

The table below lists each finding with the simulated figure that bears on it.
Every such figure is schematic, from the whole sign-off run
``signoff run signoff/celer_rail.toml``.

.. list-table::
   :header-rows: 1
   :widths: 7 33 9 30 21

   * - Id
     - Failing case
     - Severity
     - Disposition
     - Covered by
   * - A-1
     - Rejection at 100 kHz, 100 uA computed as 18 to 23 dB from
       T = 0.5*gm1/(Cc*w).
     - serious
     - Not confirmed: below the Cc zero the loop holds two integrators, and
       the simulated rejection is 29.2 to 34.5 dB (open at ss_cold only).
     - ``psrr_100k``
   * - A-2
     - Phase margin at no load with 100 pF near 38 degrees at ff_hot, since
       the output-stage pole sits below 0.5*gm1/Cc.
     - serious
     - Confirmed in kind; the simulated worst is 21.1 degrees at no load,
       0 pF. Open.
     - ``phase_margin``, ``phase_margin_mid_cload``
   * - A-3
     - Quiescent split sums to 45 uA.
     - serious
     - Wrong: it sums the nominal 10 uA a side. The circuit draws 37.5 uA
       at tt.
     - ``iq``
   * - A-4
     - Start-up overshoot of 11 to 14 % while the amplifier output falls
       from its top on 6 pF.
     - serious
     - Confirmed in kind: 7.1 % at ff_hot, no load. Open; a clamp on the
       amplifier's upper swing or a smaller C1 are the candidates.
     - ``startup_overshoot``
   * - A-5
     - Load-step undershoot beyond the budget, since C1 must be slewed by
       the class-A amplifier.
     - moderate
     - Confirmed: 436 to 982 mV. Open.
     - ``load_undershoot``
   * - A-6
     - M13 at L 4 um needs about 1.2 V of gate drive in dropout at ss,
       85 C, leaving little for the top source and cascode at 1.58 V.
     - moderate
     - Dropout is met (145 mV at ss, 85 C), but the headroom at the dropout
       point was not simulated. A shorter, wider M13 (W 660, L 2) keeps the
       gate area; to be tried in the corner stage.
     - ``dropout``
   * - A-7
     - DC rejection spread from gm13/gm_a falling with load.
     - moderate
     - Confirmed: 23.2 to 26.2 dB. Open.
     - ``psrr_dc_spread``

The reviewer found the gate pole at N = 2, the Cc loop at 100 pF and at 0 pF
with 5 mA, the folded currents, the full-load gain-stage current and the core
area sound.

4. Review of the loop amendment
===============================

The loop was amended with a load-tracking amplifier bias, and the amendment
was reviewed by one fresh reviewer who saw only the specification and the
plan. The table below lists the findings with the test or run that covers
each. Figures are from the whole sign-off run
``signoff run signoff/celer_rail.toml`` with the drawn core extracted, unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 30 24

   * - Id
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
   * - R3-1
     - The tracking's range lay above 100 uA, so it could not tell no load
       from 100 uA.
     - serious
     - A dead zone of one nb unit, a tail gain of 3 and a limit of six nb
       units. The tail rises from 0.34 to 0.65 uA at no load to 1.5 to
       2.0 uA at 100 uA (3.1 to 4.5 times) and reaches 78 to 91 % of its
       full-load value at 300 uA.
     - ``make currents`` (the ``currents`` bench, schematic, every corner,
       recorded in the design notes, Section 3.3); ``phase_margin``,
       ``phase_margin_mid_cload`` and ``phase_margin_knees``.
   * - R3-2
     - The tracking closed a positive loop through Cc and carried supply
       ripple.
     - serious
     - The top sources rise by exactly half the tail's rise, so the folded
       branches keep their current at every load. No filtered feed of gm_c
       was needed.
     - ``make frozen`` (psrr and stability with the feeds frozen, recorded
       in the design notes, Section 3.4); ``phase_margin_knees`` at 20, 40,
       200 and 400 uA.
   * - R3-3
     - MT was not a copy of MP.
     - moderate
     - A pfet cascode at pc holds ``track`` at 1.31 to 1.44 V up to 100 uA;
       the dead zone is twice the largest no-load MT current.
     - ``make currents``, which prints MT's current against I_MP/K (0.95 to
       1.08 up to 100 uA).
   * - R3-4
     - Separate feed devices added random offset at 1 mA.
     - moderate
     - The tracked current enters the diode of the top sources, and the
       top-source pair sits in the input pair's common centroid in the
       drawn core.
     - ``accuracy`` (30 samples at every corner).
   * - R3-5
     - The wide M13 trial was misdescribed.
     - minor
     - M13 is W 660, L 5 (2.6 times the first circuit's W/L and 2.5 times
       its area); its swing and gm/ID come from the tables at L 4 and 5.
     - The design notes, Section 3.2, and the comment beside M13 in
       celer_gain.

5. Review of the rejection and load-step amendment
==================================================

The amendment that cancels MP's gds with a cascode inside Ma's diode and adds
the slew assist celer_boost was reviewed by one fresh reviewer who saw only
the specification and the plan (findings R4-1 to R4-5). The table below
gives each finding with the part of the circuit that answers it and the test
or run that covers it. Figures are from single-bench runs
(``signoff sim signoff/celer_rail.toml BENCH --corner CORNER``) with the core
extracted, recorded in the design notes, Section 5, unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 30 24

   * - Id
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
   * - R4-1
     - A falling line step (1.95 to 1.65 V in 1 us) cuts the cascoded
       diode off: x is pinned at vin and the output runs up while vbx
       relaxes through its filter.
     - serious
     - A proportional clamp discharges vbx once it stands about 25 mV above
       the shift node s, an nfet pair and a pfet pair covering the whole
       range of s, with a tail of one nb unit; the load-tracked part of the
       shift keeps Ma about 0.3 V of source-drain voltage at 5 mA.
     - ``line_step`` (both edges, 100 uA and 5 mA, 100 pF, every corner):
       met at 5 mA (24.5 to 47.2 mV), missed at 100 uA (110.4 mV at
       ss_cold, clean-clone run), pending with four recorded attempts. ``make crossings`` runs the
       same bench at the crossing corners (design notes, Section 4).
   * - R4-2
     - A load step from 100 uA to 5 mA starves the diode while vbx is
       frozen at its 100 uA level, and the loop rings with the gate pole
       pulled low.
     - serious
     - The same clamp acts within 0.2 to 0.5 us of the step; the
       load-tracked sink acts on the shift string, whose node s the clamp
       follows. vbx moves by 0.53 V between 100 uA and 5 mA at
       ss_cold (operating points of the extracted psrr deck).
     - ``make vbx-held`` (stability at 5 mA, 0 and 100 pF, with vbx held at
       its 100 uA level, schematic, run before the load-tracked sink was
       doubled): 11 / -20, 24 / -11 and 3 / -24 degrees at 0 / 100 pF
       (tt / ss_cold / ff_hot), so the held state is unstable and the
       design relies on the clamp. ``load_undershoot`` and
       ``load_settle`` with the step held 40 us for vbx to settle: the
       output still rings near 5 MHz while x stands at vin, both rows
       pending with their attempts.
   * - R4-3
     - After a power-down vbx sits at vin, Mc starts off and the output
       runs to vin on wake-up.
     - serious
     - XMPD clamps vbx to vss in power-down and the string switch opens, so
       s follows through the filter; the upward path is held off in
       power-down (XMUQ), and the wake-up count covers vbx's settling.
     - ``wakeup_long`` (wake-up after 1 ms of power-down, 0 and 5 mA):
       ``wake_long_overshoot`` and ``wake_long_ready_margin``;
       ``iq_power_down`` (0.66 uA at ff_hot in the clean-clone run, where the
       upward path once fought the clamp, design notes, note 1.24).
   * - R4-4
     - The trial's pfet detector on vin fires the push on a rising line
       step.
     - serious
     - Every detector of celer_boost is an nfet referred to vss with its
       rest level from a vss-referred replica; only the output mirrors sit
       on vin.
     - ``line_step`` prints the peak push and pull currents through copies
       of the output devices: 17 nA and 30 pA at most (ff_hot, single
       runs), against the microamps of a firing assist. ``wakeup_long`` prints the same
       currents in power-down and on the wake-up (``push_pd_ua``,
       ``push_wake_ua``, ``pull_pd_ua``, ``pull_wake_ua``): in the
       clean-clone run at most 0.48 nA of push in power-down and 1.36 uA on
       the wake-up (ff_hot, no load), against the milliamp class of a push
       on a load step, once XMPQ holds the push off in power-down, where it
       had lent 1.27 uA against the clamp on ``ea`` (design notes,
       note 1.26).
   * - R4-5
     - The CI budget does not add up with 90 more psrr runs, the line step,
       the long wake-up and a slower filter.
     - moderate
     - The filter is 10 us with a fast path, so every transient keeps its
       length; ``op_check`` settles within its window (0.11 mV at worst
       over the mismatch samples). The first clean-clone run took 47 min,
       27 of them in the regulation bench, whose sweep now keeps the end
       points of the input range and three between them (design notes,
       note 1.27); the next clean-clone run took 24 min 11 s.
     - ``.ci/run`` on a clean clone, timed in the README's run-time
       section; no row left CI.

6. Faults found after sign-off
==============================

The faults below were found by runs outside the sign-off's rows, after the
amendments above had been built.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S-1
     - Restart after power-off: ``ea``'s kept charge and the unbiased push
       overshoot 23.5 % (tt).
     - serious
     - Hold node keeps ``ea`` and the push off until the bias runs; matched
       start-up tail.
     - Restart rows; start-up rows at 1.95 V, 85 C.
   * - S-2
     - Phase margin at 0 pF and light load, input 1.8 to 1.95 V, slow
       transistors: 41.5 deg.
     - serious
     - Gate damping resistor and capacitor with their corner above the
       light-load crossing.
     - ``phase_margin_input_range``, ``gain_margin_input_range``.
   * - S-3
     - Phase margin 49.7 deg at ff_hot, 150 uA, 100 pF; nb's wiring carries
       the output into the bias.
     - minor
     - Cc 3.7 pF, damping resistor 4.7 kohm; holding nb still cost
       rejection.
     - ``phase_margin_between_loads``; input-range rows at 10, 30 uA.
