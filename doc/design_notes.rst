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
and gm1 is 17.7 uS. All eight locked points are stable at every corner, with
24.9 degrees at worst (Section 2 and the pending list).

1.2 Offset rose when gm1 was lowered
------------------------------------

Lowering gm1 by cutting the tail current alone, with the amplifier's original
top sources (W 1 um, L 2 um units) and mirror, raised the input offset sigma
from 4.0 mV to 16 mV in a 30-seed mismatch run at tt.

*Cause.* The top sources' and mirror's current mismatch is referred to the
input through I/gm1, which grows as gm1 falls while the folded currents stay.

*Fix.* The top sources use units with twice the bias unit's W and L (four
times its area) and carry 4 uA a side, and the tail carries 1.5 uA. The offset
sigma is 6.7 mV in the scratch run, and the ``accuracy`` row (30 mismatch
samples at each corner) reads 1.99 % at worst against 3 %.

1.3 Load step far beyond its limit
----------------------------------

With the present sizes the 100 uA to 5 mA step drops the output by 1.96 V at
tt and 2.42 V at ss_cold, and it does not settle within 7 us at ss_cold.

*Cause.* M13 must move its gate (the amplifier output) by about 0.55 V to carry
3.4 mA, and that node now holds 6 to 8 pF. The folded branch drives it with
about 3 uA, so it slews near 0.5 V/us. The ramp error of the loop,
(dI/dt)/(0.5*gm1*gm2/C1), is of the same order.

*Fix.* None yet. Reducing C1 brings back the instability of note 1.1. The row
stands in the pending list with its figures.

1.4 Dropout sweep ended before the 1 % point
--------------------------------------------

At ss_cold and -40 C the output had fallen only 0.25 % when the sweep reached
1.5 V at the vin pin, so the measure found no crossing.

*Cause.* Dropout there is about 102 mV, below the 114 mV that a sweep ending at
1.5 V can resolve.

*Fix.* The sink fades out below about 0.3 V, so the sweep runs down to 1.4 V
without leaving regulation in an unphysical way. The reference output is read
where the vin pin, not the source, is at 1.8 V.

1.5 Bench measures that read vectors of another plot
----------------------------------------------------

The regulation and dropout decks first kept their running values as vectors
made before a DC sweep. ngspice looks vectors up in the current plot only, so
each sweep left them undefined and the runs failed.

*Fix.* The decks keep such values in control variables.

1.6 Weak-inversion current at -40 C in the gm/ID sweep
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
the eight locked points. The three recorded attempts below are tt figures from
that harness; the last is the sizing now in circuits/.

The table below lists the recorded attempts for the rejection row.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizing
     - Worst phase margin (deg)
     - Rejection at 100 kHz (dB)
   * - 1
     - Plan budgets: C1 85 fF, N 10, Cc 1 pF, gm1 60 uS
     - -118
     - 58.5
   * - 2
     - C1 about 9 pF (M13 W 400, L 5), N 2, Cc 3 pF, gm1 6.5 uS, top
       sources and mirror at nine and four times the original area
     - 44.7
     - 17.9
   * - 3
     - C1 6 to 8 pF (M13 W 330, L 4), N 2, Cc 4 pF, gm1 17.7 uS
     - 32.8
     - 27.3

Attempt 2 also failed the load step badly (4.2 V undershoot), which is why
attempt 3 trades phase margin for a faster amplifier output. The whole sign-off run of attempt
3 (``signoff run signoff/celer_rail.toml``, schematic) gives 24.3 to 29.2 dB of
rejection over the corners and 24.9 degrees of phase margin at worst.
