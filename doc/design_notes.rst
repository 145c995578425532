.. ===========================================================================
.. design_notes.rst: design failures met on the way, with cause and fix
.. ===========================================================================

=========================
Celer-Rail design notes
=========================

1. Failures and their fixes
===========================

Each note below is a failure met while building the first transistor-level
regulator, with its cause and the fix that was taken. Figures are schematic
simulations at the corner named, from single-bench runs
(``signoff sim signoff/celer_rail.toml BENCH --corner CORNER``) or from the
scratch loop-gain harness described in Section 2.

1.1 Loop unstable with the first block sizes
---------------------------------------------

The first assembly used the block sizes made against the plan's budgets:
M13 at W 25 um, L 0.5 um (C1 about 85 fF), N = 10, Cc 1 pF and an amplifier
gm1 of 60 uS. The stability bench gave phase margins from -118 to -30 degrees
at the eight locked points at tt, and the 0 pF small-step transient rang on.

*Cause.* With C1 near 85 fF the Cc loop has a mid-band gain
gm2*Cc/(C1*g_out) of 10 to 30, and it crosses unity above 100 MHz, past the
gate, nodea and mirror poles. The plan's ratio of 0.5*gm1/Cc to the no-load
output-stage pole gm2*Cc/(C1*C_L) was also far too high at 100 pF.

*Fix.* C1 is now set on purpose by a large M13 gate (W 330 um, L 4 um,
6 to 8 pF over the load range), Cc is 4 pF, N is 2 (Ma five units, MP ten),
and gm1 is 33 uS. All eight locked points are stable at every corner, with
21.1 degrees at worst (Section 2 and the pending list).

1.2 Offset rose when gm1 was lowered
------------------------------------

Lowering gm1 by cutting the tail current alone, with the amplifier's original
top sources (W 1 um, L 2 um units) and mirror, raised the input offset sigma
from about 4 mV to about 16 mV, each estimated from 30 mismatch samples
at tt in a scratch run.

*Cause.* The top sources' and mirror's current mismatch is referred to the
input through I/gm1, which grows as gm1 falls while the folded currents stay.

*Fix.* The top sources use units with twice the bias unit's W and L (four
times its area), and the tail carries 2.8 uA against 6.1 uA in each top
source (tt).
The ``accuracy`` row (30 mismatch samples at each corner) reads 2.07 % at
worst against 3 %.

1.3 Load step far beyond its limit
----------------------------------

With folded branches of 3 uA the 100 uA to 5 mA step dropped the output by
1.96 V at tt and 2.42 V at ss_cold, and it did not settle within 7 us at
ss_cold.

*Cause.* M13 must move its gate (the amplifier output) by about 0.55 V to carry
3.4 mA, and that node now holds 6 to 8 pF. The class-A folded branch drives it
with its own current only, so it slewed near 0.5 V/us.

*Fix, in part.* The top sources carry 6.1 uA a side (folded branches 4.7 uA)
and the cascodes are shortened to L 0.35 um to keep nodea fast. The step now
settles within 2.8 us at every corner, but the undershoot is still 436 mV at
ff_hot to 982 mV at ss_cold, and the quiescent current rose to 37.5 uA at tt.
The undershoot row stands in the pending list.

1.4 No-load start-up overshoot at ff_hot
----------------------------------------

With the faster amplifier the output overshoots by 7.1 % after the 10 us ramp
at ff_hot with no load (2.4 % at tt).

*Cause.* Not traced yet. The overshoot appeared when the amplifier currents
were raised (note 1.3); with only the divider as load, nothing but the loop
pulls the output back down.

*Fix.* None yet; the row stands in the pending list.

1.5 Dropout sweep ended before the 1 % point
--------------------------------------------

At ss_cold and -40 C the output had fallen only 0.25 % when the sweep reached
1.5 V at the vin pin, so the measure found no crossing.

*Cause.* Dropout there is about 102 mV, below the 114 mV that a sweep ending at
1.5 V can resolve.

*Fix.* The sink fades out below about 0.3 V, so the sweep runs down to 1.4 V
without leaving regulation in an unphysical way. The reference output is read
where the vin pin, not the source, is at 1.8 V.

1.6 Bench measures that read vectors of another plot
----------------------------------------------------

The regulation and dropout decks first kept their running values as vectors
made before a DC sweep. ngspice looks vectors up in the current plot only, so
each sweep left them undefined and the runs failed.

*Fix.* The decks keep such values in control variables.

1.7 Weak-inversion current at -40 C in the gm/ID sweep
------------------------------------------------------

Read as the source current, ID at -40 C was swamped below about 1 pA by
ngspice's gmin conductance, so gm/ID fell towards zero at low VGS.

*Fix.* The tables use the channel current reported by the device model.

2. Supply rejection at 100 kHz against phase margin
===================================================

The rejection row at 100 kHz, 100 uA and 100 pF and the phase margin rows are
not met together by any sizing tried within the plan. With a current-sink load
the rejection is close to the loop gain at 100 kHz. That gain grows with
0.5*gm1/Cc, while the no-load 100 pF point needs 0.5*gm1/Cc well under the
no-load output-stage pole gm2*Cc/(C1*C_L), and the no-load 0 pF point needs the
Cc loop's crossing, about gm2/C1, well under the gate pole. The quiescent limit
caps the no-load current that sets gm2 and the gate pole, and the offset limit
caps how far gm1 may fall.

The loop gain was searched with a scratch harness: the real bias, divider,
amplifier variants, M13, Ma and MP, with double injection in the gate wire at
the eight locked points and at 3, 10 and 30 pF. About 380 sizings were run,
none of them meeting 50 degrees, 30 dB and the load-step limit together. Over
the sizings that keep the quiescent current within 40 uA, the best margin
falls by about 3 degrees for every decibel of rejection gained, from 49 degrees
at 20.5 dB to 31 degrees at 32 dB (tt, the eight locked points).

Two constraints set that slope. At no load with 100 pF the loop has two
integrators (C1 and the load), and its only phase lead is the Cc zero at
0.5*gm1/Cc, which has to stay below the output-stage pole gm2*Cc/(C1*C_L); a
larger gm1 buys rejection and moves that zero into the crossing. At 0 pF the
Cc loop crosses near gm2/C1, against the gate pole gm_a/C_gate, so C1 cannot
be made smaller. The quiescent limit caps the no-load current that sets gm2
and the gate pole, and the offset limit caps how far the folded currents may
exceed the pair current.

The table below lists the recorded attempts for the rejection and phase margin
rows, with tt figures from the harness. Attempt 4 is the sizing now in
circuits/.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizing
     - Worst phase margin (deg)
     - Rejection at 100 kHz (dB)
     - Undershoot (mV)
   * - 1
     - Plan budgets: C1 85 fF, N 10, Cc 1 pF, gm1 60 uS
     - -118
     - 58.5
     - not stable
   * - 2
     - C1 about 9 pF (M13 W 400, L 5), N 2, Cc 3 pF, gm1 6.5 uS
     - 44.7
     - 17.9
     - 4235
   * - 3
     - C1 6 to 8 pF (M13 W 330, L 4), N 2, Cc 4 pF, gm1 18 uS, eight top
       source units a side
     - 32.8
     - 27.3
     - 1868
   * - 4
     - As 3, gm1 33 uS, twenty top source units a side (6.1 uA),
       cascodes L 0.35
     - 29.4
     - 32.3
     - 631

Attempt 4 meets the rejection row at tt (32.3 dB) and ff_hot (34.5 dB) but not
at ss_cold (29.2 dB), from single-bench runs
(``signoff sim signoff/celer_rail.toml psrr --corner CORNER``, schematic). The
search also tried, outside the plan, a slew-boost device coupled to the output
(undershoot near 400 mV at every corner, rejection 2 dB lower) and a series
RC at the amplifier output (more margin at 100 pF only). Neither is adopted,
because each changes the architecture and would need its own review first.
