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

*Cause.* The capacitive start-up kick brought the bias up within a few
microseconds of the ramp, while the output was still far from regulation, so
the fast amplifier drove the pass gate hard and the output overran with only
the divider to pull it back.

*Fix.* The bias start-up of note 1.8 brings the bias up about a microsecond
after the ramp ends, and the no-load amplifier bias of Section 3 is slower.
The overshoot is 1.6 % at ff_hot with no load (whole sign-off run, extracted
core).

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

1.8 Bias did not start with the supply already up
-------------------------------------------------

A bench of celer_bias alone (``bias_start``) held nb at vss and pb at vin
while the supply was already at its final value. The drop across the beta
multiplier's resistor stayed between 2 nV and 2 uV at every corner, so the
bias never started. On a 1 ms ramp it did start.

*Cause.* The start-up was a 0.2 pF MIM capacitor from vin that kicked node
``start`` during a fast ramp. It gave nothing on a slow ramp or a live supply.

*Fix.* A stack of six long pfets (w 0.55, l 20, gates at vss) pulls ``start``
high whenever nb is at vss, and MS2 holds it near vss once biased. The stack
draws 0.08 to 0.19 uA over the corners. The bias now starts within 0.09 us of
a live supply and before the end of a 1 ms ramp at every corner
(``signoff sim signoff/celer_rail.toml bias_start --corner tt,ss_cold,ff_hot``,
schematic).

1.9 Start-up stack nodes below vss
----------------------------------

With the six stack pfets in one nwell at vin, the inner stack nodes swung to
about -3.9 V during the 10 us ramp in the kit's models. Each stack pfet now has
its own nwell with its bulk at its source, and the swing is gone. A w of 0.42
at l 20 stopped the ss model with "Pclm not positive", so w is 0.55.

1.10 Regulation sweep settled at -18.7 V
----------------------------------------

At ss_cold one mismatch sample (sample 9) read an output error of 1432 % at
1 mA, and its log held gmin stepping failures. At vin 1.905 V the DC sweep had
found vout at -18.65 V, with the pass gate at 1.62 V and ``ea`` at 0.14 V.

*Cause.* Each point of the DC sweep restarts from gmin stepping, so it may
land on any solution of the equations. With an ideal 1 mA sink the sweep found
one where MP is off and its drain junction, in breakdown, feeds the sink. The
circuit has no such state with a real load: a start from a dead supply with
the same sample settles at 1.3585 V, equal to the DC answer at the other
points of the sweep.

*Fix.* The regulation bench loads the output with a sink that needs headroom
(it fades out below about 0.3 V), as the dropout bench does. The sample then
reads 1.3585 V over the whole input range. The ``op_agreement`` rows compare
the DC solution with a start from a dead supply at 0, 1 and 5 mA at every
corner, and with 30 mismatch samples at 5 mA.

1.11 Accuracy lost with the lower tail current
----------------------------------------------

With the load-tracking amplifier (Section 3) ss_cold sample 9 read 3.07 %
against the 3 % row, where the first circuit's worst sample read 2.07 %.

*Cause.* Not separated by runs. The top sources went from twenty units a
side to twelve, and the NMOS mirror (w 3, l 1, 3 um2 a device) was kept. A
hand estimate puts the mirror first: its current mismatch is referred to the
input through I/gm1, with gm1 near 25 uS at 1 mA and ss_cold.

*Fix.* The mirror devices are w 4.5 at l 1. A larger mirror lowers its pole,
which sits inside the Cc loop: w 6 at l 2 cost 6 degrees of margin at
100 uA and 3 pF. The worst sample now reads 2.85 % (``signoff sim
signoff/celer_rail.toml regulation --corner tt,ss_cold,ff_hot``, schematic).

1.12 Drawn core added 260 fF to nodea
-------------------------------------

The first extraction of the drawn core gave nodea 263 fF and ``ea`` 225 fF,
against 8 fF and 3 fF of estimated wire load, and cost 6 to 10 degrees of
margin at tt.

*Cause.* Magic counts metal4 over the MIM as metal4-to-metal3 overlap on top
of the MIM's own capacitance, and the kit's generator covers the whole plate
with metal4. On ``ea`` and ``gate`` the fringe from every source and drain
strip of M13 and Ma onto their poly adds up over 250 fingers.

*Fix.* Cc is drawn with a contact strip on its near edge only, and metal1
covers 40 % of each strip of M13 and Ma. nodea now extracts at 51 fF and
nodeb at 56 fF. ``ea`` stays near 300 fF, most of it M13's own poly and
source fringe.

1.13 Extracted DC sweeps five times slower
------------------------------------------

With the extracted core a regulation run took about two minutes against 20 s
on the schematic, and the whole sign-off run would have exceeded its budget.

*Cause.* Magic extracts M13 and Ma finger by finger, about 250 devices against
two instances in the schematic, and every DC sweep point restarts from gmin
stepping, because Newton does not converge from the previous point. The
restart was traced to the amplifier's cascoded NMOS mirror (without it an
amplifier sweep needs none), but no cure short of a circuit change was found:
a larger iteration limit, KLU, a lower gmin and off-bin lengths did not help.

*Fix.* The regulation bench sweeps 21 points over the input range in place of
65, since the error is smooth in vin, and the mismatch operating-point run is
held to 5 mA.

1.14 No-load output off by up to 16 % with mismatch
----------------------------------------------------

The accuracy row is taken at 1 mA and holds 1.9 % over 30 samples at every
corner, but the same mismatch runs print the error over 0, 1 and 5 mA as well,
and that figure was not judged. Read sample by sample, it is set at no load.
In the last whole sign-off run 21 of 30 samples at tt (21 at ss_cold, 19 at
ff_hot) exceed 3 % at no load, with 16.6 % at tt, 11.9 % at ff_hot and one
ss_cold sample whose DC sweep settled at 0 V after gmin stepping failed. A
single-bench regulation run at tt (``signoff sim signoff/celer_rail.toml
regulation --corner tt``) gives 15.9 % in sample 11 (1.617 V at no load, 1.425 V
at 1 mA and 5 mA). A start from a dead supply at no load
(``op_check --corner ss_cold --at iload=0 --samples 30``) agrees with the DC
solution and spreads the output from 1.31 to 1.63 V, so this is the circuit's
one operating point, not a second one. Sample 2 of that run had not settled
within its 10 us window. All figures are schematic of the blocks around the
extracted core.

*Cause.* At no load the tail carries one nb unit (0.48 uA at tt), so gm1 is
about 5.5 uS, while each folded branch carries 5.8 uA. A branch mismatch of
2 % (0.12 uA, about one sigma of the W 4.5 um, L 1 um mirror) is then 21 mV at
the input and 3 % at the output. At 1 mA the tail is 3.2 uA and the same
mismatch costs about a sixth as much. The slow no-load loop that the margin
rows need and the no-load accuracy pull the tail in opposite directions.

*Attempts.* Three changes were tried in scratch copies of the tree. The
spread below is that of a start from a dead supply at no load, 30 samples at
tt (``op_check --at iload=0 --samples 30``), against 1.283 to 1.784 V (sigma
109 mV) for the circuit as it stands, schematic, and the margin is the
stability bench's at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - No-load output, 30 samples
     - Worst margin
     - Level
   * - 1: mirror's lower devices at four times the area (W 9 um, L 2 um)
     - 1.341 to 1.480 V, sigma 38 mV
     - 47.2 deg (ff_hot, 100 uA, 3 pF)
     - extracted core
   * - 2: tail base of two nb units (0.96 uA at tt)
     - 1.329 to 1.479 V, sigma 41 mV
     - 37.8 deg (ff_hot, no load, 100 pF)
     - schematic
   * - 3: attempts 1 and 2 together
     - 1.368 to 1.439 V, sigma 21 mV
     - 37.6 deg (ff_hot, no load, 100 pF)
     - schematic

Attempt 3 holds the no-load output within 2.7 % at tt, but the doubled no-load
gm1 brings 0.5*gm1/Cc up to the no-load output-stage pole with 100 pF, and the
margin falls 15 degrees below its limit. None was kept. The no-load accuracy
and the no-load margin at 100 pF are bound together through gm1, as the
rejection and the margin are at 100 uA.

*Status.* The project row regulation_mismatch holds the error over every load
to 3 % with 30 samples at every corner, and stands in the pending list with
these figures. The trim cannot correct it, because the error moves with load.

1.15 Amplifier DC gain short of the review's 66 dB
--------------------------------------------------

The core's own row holds the amplifier's DC gain from vref to ``ea`` to the
66 dB that the design review sets at ss_cold. It reads 55.3 dB with the core
extracted (clean-clone sign-off run) and 55.3 dB on the schematic
(``signoff sim signoff/celer_core.toml core_gain --corner ss_cold
--schematic``). The DC rejection rows that the figure was meant to protect are
met without it (60.2 dB at 5 mA, ss_cold).

*Cause.* The output resistance at ``ea`` is set by the short pfet cascode
(L 0.35 um, kept short for a fast nodea) and the nfet cascode of the mirror
(L 1 um), and gm1 at 100 uA of load is that of a 1.5 uA tail.

*Attempts.* Each was run on a scratch copy with the same bench, schematic, and
the best was taken through the stability bench at the three corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - DC gain at ss_cold
   * - 1: folded cascodes at L 1 um, W 16 um
     - 56.5 dB
   * - 2: mirror cascodes at L 2 um, W 8 um
     - 59.4 dB
   * - 3: both
     - 61.3 dB, with phase_margin at 44.3 deg (ff_hot, 100 uA, 0 pF) and
       phase_margin_mid_cload at 46.0 deg (tt, 100 uA, 3 pF)

The slower nodea and mirror cost the margin before the gain reaches 66 dB, so
none was kept, and the row stays in the pending list with these figures.

1.16 Controller in the wake-up bench counted the wrong edges
------------------------------------------------------------

The first wake-up runs with celer_ctrl co-simulated in Icarus showed the
output rising before enable, and then ``ready`` rising 35.5 clock periods
after enable where the count was 48 (single wake-up runs at tt and ss_cold,
extracted core).

*Cause.* d_cosim takes the first node of each bracket as the top bit of the
Verilog vector, so the clock drove a trim bit and the tap outputs drove
``pd``. Once that was fixed, the input bridge's two thresholds (30 and 70 %
of the supply) left each clock edge passing through an unknown level, which
the Verilog model does not count as a single clean edge.

*Fix.* The bridge lists are written top bit first, with a comment in the
bench, and the input bridge uses one threshold at half the supply. ``ready``
then rises exactly 64 periods after enable (63.5 us at every corner,
clean-clone run).

1.17 Shift string open at ss_cold with a pfet switch
----------------------------------------------------

The cascode bias vbx hangs from the gate through the shift string, which a
switch opens in power-down. A pfet switch with its bulk at vin left the string
open whenever the gate sat below about 0.9 V, which happens at ss_cold and
5 mA, where the gate rests near 0.5 V.

*Cause.* A pfet conducts only while its source, here the gate node, sits a
threshold above its gate (vss when enabled), and body effect with the bulk at
vin raised that threshold further.

*Fix.* A transmission gate: an lvt pfet in its own nwell tied to the gate node
for the upper half of the range and an nfet driven from pdb for the lower half
(XMSW, XMSN in celer_gain).

1.18 Fast path out of reach of s at ss_cold and 5 mA
----------------------------------------------------

The downward path of vbx compares vbx with the shift node s in an nfet pair.
At ss_cold and 5 mA, s sits near 0.2 V, and the pair's tail had no headroom, so
the path could not fire there.

*Cause.* The common mode of the comparison follows the gate down with load;
an nfet pair needs its input a Vgs above a working tail.

*Fix.* lvt devices in the nfet pair, which keep its tail about 0.2 V up at
ss_cold, and a second pair of pfets with the same 1:4 offset that drives its
own discharge device where s is too low for the nfet pair ("Fast path, low
side" in celer_gain).

1.19 Comparator fast path overshot
----------------------------------

The first fast path switched its discharge device fully on once vbx stood a
fixed offset above s, and fully off below it. On input and load edges it
discharged vbx in bursts, and the output overshot on the edges that it was
meant to protect.

*Cause.* An on-off discharge has no level at which it eases off short of s,
so each burst overshot and the 10 us filter set the recovery.

*Fix.* A proportional clamp: only the pair's vbx-side current in excess of two
tail currents reaches the discharge mirror, so the sink grows with the excess
and vanishes about 25 mV above s.

1.20 Slew assist cost DC rejection
----------------------------------

With the first output stage of celer_boost the DC rejection at 100 uA fell at
ff_hot.

*Cause.* The push output's leakage from vin into ``ea``, the amplifier's
high-impedance output, follows the input.

*Fix.* The push is two stacked devices (XMPUA, XMPUSH) of the same size and
the pull mirror is longer (L 0.5). The DC rejection at 100 uA now reads
64.5 dB at ff_hot (psrr, extracted core, single run at ff_hot), over its
50 dB limit.

1.21 Level push fired during start-up
-------------------------------------

With the level detector's series device taken from nb, the push fired as the
bias came up during start-up, before its coupling capacitor had charged to its
rest level, and the output overshot by 8 to 16 %.

*Cause.* nb rises with the bias, long before the output and the detector's
capacitor settle.

*Fix.* The series device XMSP takes its gate from fb, so it stays off until
the output is near regulation (comment beside XMSP in celer_boost).

1.22 Line step hung on the extracted core
-----------------------------------------

The line-step bench ran for more than 9 minutes at ss_cold with the extracted
core, after its operating point had failed with a singular matrix at
``x1.xrail.xcore.xboost.dq``.

*Cause.* The bench copies the assist's output devices from the assist's own
nodes, named by the schematic's hierarchy. In the extracted core the same node
is ``xboost_dq``, so the bench made a new floating node.

*Fix.* Both names are tied to ground through 1 Tohm and the bench reads their
sum. The push gate rests within a threshold or two of vin, so the
measurement (tools/measure/transient.py, line_step) fails when that node reads
below 0.1 V at rest, that is when neither name was found. A test covers that
case.

1.23 Extraction moved the rejection null
----------------------------------------

The first extraction of the cascoded diode gave 30.1 / 29.2 / 30.1 dB at
100 kHz (tt / ss_cold / ff_hot) against 34.5 / 34.0 / 33.9 dB on the
schematic (psrr, single runs at each corner, extracted and ``--schematic``),
and 12.0 / 10.7 / 13.7 dB at 1 MHz against 24.9 / 21.7 / 27.7 dB.

*Cause.* Supply ripple reaches ``ea``, M13's gate, through the drawn
capacitance from ``ea`` to ``gate`` (122 fF) and to vin (38 fF), and M13
turns it into gate current. Removing the extracted capacitors net by net from
the tt run restored 4.7 dB with those of ``ea`` and 2.6 dB with the one to
``gate`` alone; adding 122 fF and 38 fF to the schematic cost it 3.4 dB at each
corner.

*Fix.* The cancellation is set on the extracted core: the shift sink XMSB is
0.8 of an nb unit (W 1.6 against the unit's 2, same L), which puts the
extracted null at 50.2 / 54.5 / 43.2 dB (Section 5.2). With the later changes
of Section 5.3 the clean-clone run reads 36.5 / 41.6 / 35.2 dB.

1.24 Supply current in power-down over its row
-----------------------------------------------

With the upward path and the transmission-gate switch in the gain stage, the
supply current in power-down read 1.24 uA at ff_hot against the 1 uA of
``iq_power_down`` (wakeup, single run at ff_hot, extracted core).

*Cause.* In power-down the upward path's pair has no tail, so its output
``up`` floated low and XMUC charged vbx against the clamp XMPD (0.5 to 1.1 uA
through XMPD), and the lvt switch (W 8, L 0.35) leaked 0.6 uA into the string
with its gate at vin. The operating point in power-down, device by device,
showed both.

*Fix.* XMUQ holds ``up`` at vin in power-down, and the switch is W 2, L 1,
whose on-resistance still adds little to the shift. The same run reads
0.66 uA, most of it the bias's start-up stack and the switch drivers.

1.25 Start-up overshoot with the larger push capacitor
------------------------------------------------------

With the rate detector's capacitor raised from 0.2 to 1 pF for the load step,
the start-up at the crossing corner ss, -40 C, 1.65 V with passives low
overshot by 17.6 % (``make crossings``, extracted core), and by 4.8 % at
ff_hot (startup, single run).

*Cause.* The detector's source sp starts at vss. When the bias comes up, the
common-gate MDQ charges the capacitor towards sp's rest level from dq, the
push mirror's gate, so the push drove ``ea`` up until the rising output
lifted sp. Five times the capacitance took five times as long.

*Fix.* XMSU, a quarter of MDQ's strength with its drain on vin, lends the
charge. A run of the crossing deck with the device added to the extracted
netlist read 0.9 % of overshoot, and single startup runs read 1.26 / 0.27 /
4.11 % (tt / ss_cold / ff_hot). It costs part of the detector's signal
(Section 5.3, load_undershoot, attempt 5).

1.26 Push into the clamped amplifier output at power-down
---------------------------------------------------------

The copies of the assist's output devices in the long wake-up bench showed
the push delivering up to 1.27 uA into ``ea`` for about 30 us after enable
fell, while celer_clamp held ``ea`` at vss (wakeup_long, single run at tt,
no load, extracted core).

*Cause.* In power-down the output falls through the divider and the load,
and the rate detector reads that fall as a load step while its bias decays.

*Fix.* XMPQ, a pfet from vin to the push mirror's gate driven by pdb, holds
the push off in power-down (pdb became a port of celer_boost). The same run
then read 0.2 pA in power-down, 0.12 uA at most on the wake-up, 0.66 uA of
supply current in power-down at ff_hot and no change of DC rejection.

1.27 Sign-off over its time with the cascoded diode
---------------------------------------------------

The first whole run of ``.ci/run`` on a clean clone with the cascoded diode
and the slew assist took 47 min 25 s, 27 min of it in the regulation bench:
93 runs of 63 DC points each, every point restarting from gmin stepping on
the larger extracted core (about 2 min 20 s a run), against the 25 minutes
of the plan. A run of another bench left from the work held one of the
eight cores for its first 26 minutes.

*Cause.* Each point of the regulation sweep costs a full gmin-stepping
solution (note 1.13), and the drawn core gained the cascode bias, its fast
paths and the slew assist. A larger DC iteration limit (itl2 of 400) doubled
the time, and looser tolerances did not change it.

*Fix.* The regulation bench keeps the two outermost points of its 15 mV grid
at each end of the input range and three between them, seven a load in
place of 21. In full 21-point sweeps at tt, ss_cold, ff_hot and two mismatch
samples (ss_cold sample 10, ff_hot sample 3), at every load, the largest
error stood at an end point and the output moved by 4.4 mV at most over the
range, so the points dropped carried no figure. The seven-point deck gives
the same figures as the 21-point one at every corner over 30 samples (at
ss_cold accuracy 4.09233 %, regulation_mismatch 84.0805 %) and takes 15 to
30 s a run. The next clean-clone run of ``.ci/run`` took 24 min 11 s, with
every figure equal to the first run's.

1.28 Accuracy at 1 mA lost in one mismatch sample
-------------------------------------------------

The first clean-clone run with the cascoded diode read 4.09 % at 1 mA in
ss_cold sample 14 (3.89 % at tt and 3.79 % at ff_hot, the same sample) against
the accuracy row's 3 %, where the circuit before the cascoded diode read
2.01 % at worst. At no load the same run read 84.1 % in ss_cold sample 17.

*What was found.* In sample 14 fb stands 26 mV above vref at 1 mA and 117 mV
at no load, with ``ea`` at 0.74 and 0.58 V; in sample 17 the output stays at
0.22 V at no load with ``ea`` at 0.16 V. A start-up transient from a dead
supply (150 us, the sample's deck with the supply ramped over 10 us) settles
to the same levels, so both are states of the circuit and not of the DC
solver. The gain stage's fast paths and the slew assist are at rest in both
samples (trip below 42 mV, the push gate within 27 mV of vin, the pull gate
at vss), so the error lies in the amplifier or its bias. The amplifier's
inner nodes at no load (operating points of the same decks) show the tracked
feed awake in sample 14 (the node tracked at 0.62 V against 0.02 V nominal, with the
output at the input) and, in sample 17, the start-up tail fully on (its
excess node at 0.45 V) while ``ea`` stays at 0.16 V with fb 0.59 V below vref.

*Attempt.* The tail base back at a whole nb unit (the circuit before the
cascoded diode) was run for stability at ff_hot: 43.3 deg at no load with
100 pF, so it was not kept. The cause is not traced.

*Status.* After the start-up changes of note 1.29 (hold node, side tail
matched to its threshold, side pair eight to one) the clean-clone run reads
2.30 % at 1 mA at worst (ss_cold, sample 23), and the accuracy row is met.
The worst no-load error fell from 84.1 to 36.3 % (ff_hot, sample 16);
``regulation_mismatch`` stays pending. Which of the changes moved these
samples was not separated by runs.

1.29 Overshoot on a restart after a power-off
---------------------------------------------

With the supply dropped to 0 V in 1 us and brought back on a 10 us ramp,
pd low, the settled regulator overshot by 23.5 % at tt after 3 us off
(16.3 % ss_cold, 19.2 % ff_hot) and by 14.4 / 16.3 / 4.6 % after 1 ms off,
no load, 100 pF. The start-up from a dead supply at ss, 1.95 V, 85 C read
5.56 % (restart and startup benches, extracted core, single runs). The
start-up bench begins with every node at 0 V, and the wake-up benches start
in power-down, where the clamps empty the core, so no bench had ramped the
supply of a regulator that had run.

*Cause.* Without the bias nothing holds the push mirror's gate dq at vin.
The rate detector's gate vbp keeps 0.2 to 0.45 V through the outage, so the
push fed ``ea`` while the supply ramped, and M13 pulled the pass gate down
until the output followed the input. ``ea`` itself keeps 0.2 to 0.4 V for a
millisecond and more. Scratch runs of the 1 ms deck at tt with nodes shorted
to vss during the outage (extracted netlist) read 1.35 % with every core node
reset, 1.85 % with the assist's nodes alone, 3.47 % with vbp alone and 4.6 %
with ``ea`` alone. The start-up from a dead supply had leaned on the same
push, which lifted ``ea`` to about 0.2 V during the ramp (tt). The start-up
tail meant to carry it delivered a fifth of its design current at ss_cold:
its whole-unit side tail and its quarter-unit threshold devices at L 4 did
not match, which left 21 nA a copy at ss_cold against 98 nA at ff_hot
(schematic operating points with fb at 0.2 V).

*Fix.* A hold node in celer_boost is lifted through 0.4 pF by a rising
supply and pulled to vss by one nb unit once the bias runs. While it is up,
``ea`` is held at vss and dq at vin, and a 1 pF capacitor on vbp makes vbp
rise at about 0.1 V/us after the bias, so the detector's 1 pF source charges
with less than the push's threshold. The amplifier's start-up tail then starts
the output alone. Its side tail is now four of the threshold's quarter-unit
devices, with seven copies into the tail, and the side pair's fb side is
eight devices against one, so the extra tail current ends with fb 90 to
130 mV below vref, earliest at the hot corner where the ramp is fastest. The
cascode bias's upward path is four times stronger (XMUC at L 2), because vbx
still rising after the output had arrived pushed the output past its level.
With the supply steady, hold rests at vss and draws nothing.

*Attempts* (overshoot after 3 us off at ff_hot, and time to 90 % of the
start-up at ss_cold, no load, 100 pF, extracted core, single runs):

1. The hold alone: 3.05 % and 41.7 us (the push no longer lifted ``ea``).
2. The matched side tail, four copies: 5.43 % and 28.0 us.
3. Eight fb devices against one, six copies: 4.65 % and 28.2 us.
4. As 3 with the stronger upward path: 3.46 % and 28.3 us.
5. As 4 with seven copies: 4.23 % and 26.9 us (kept); eight copies gave
   5.15 % and 25.7 us.

In the clean-clone run with the circuit as kept (and the gate damping of
note 1.30) the restart rows read at worst 4.15 % (ff_hot, 3 us off, no
load, 100 pF) and 26.5 us (ss_cold, 1 ms off, no load, 0 pF) over the 24
points, the start-up rows 26.8 us (ss_cold) and 3.36 % (ff_hot), and the
start-up at ss, 1.95 V, 85 C 22.5 us and 1.16 %. The load-step and
line-step rows, before and after (tt / ss_cold / ff_hot, clean-clone runs):
undershoot 830 / 885 / 903 and 739 / 762 / 872 mV, release overshoot
395 / 246 / 542 mV both times, settling 5.38 / 10.38 / 4.85 and 5.16 / 9.09
/ 4.78 us, line step at 100 uA 99.2 / 110.4 / 97.2 and 116.7 / 124.1 /
98.1 mV, at 5 mA 27.6 / 24.5 / 47.2 and 27.7 / 24.9 / 47.1 mV.
With the circuit of note 1.31 a 1 us ramp at ff_hot overshoots by 2.83 %,
and a 1 ms ramp at ss_cold by 6.11 %, where the hold, lifted only by the
ramp's slope, no longer rises (scratch copies of the startup deck with the
ramp changed, extracted core, no load, 100 pF, single runs).

1.30 Phase margin at 0 pF with the input high
---------------------------------------------

With typical and slow transistors at 1.8 and 1.95 V, 13 of 168 stability
points (0 to 5 mA, 0 and 100 pF, -40, 27 and 85 C) fell below 50 degrees,
every one at 0 pF and 100 uA or less: 41.5 deg with 5.93 dB of gain margin
at ss, 1.95 V, -40 C, 40 uA (stability bench, extracted core, single run of
the points of ``phase_margin_input_range``). The three corners of the
sign-off had never combined slow transistors with the high input.

*Cause.* At light load and 0 pF the output node is damped only by MP's
output conductance, which falls as the input rises. At ss, -40 C, 40 uA the
gain stage sits almost as at 1.65 V while MP's source-drain voltage goes
from 0.25 to 0.55 V. An AC-only 100 kohm from the output to ground gave
50.6 deg (schematic), so the phase is lost at the output node.

*Attempts* (ss, 1.95 V, -40 C, 40 uA, 0 pF, scratch copies):

1. A larger fixed shift (XMSB W 1.6, 2.0, 2.4), schematic: 44.3, 47.4 and
   49.6 deg as Ma's Vsd went from 0.098 to 0.172 V; at W 2.0 the rejection
   at 100 kHz fell from 37.8 to 32.5 dB at ss, 1.65 V and from 32.8 to
   29.1 dB at ff, 1.65 V. Not kept.
2. Mc at one, two and four times its width with the shift at W 1.6 or 2.0,
   schematic: the margin follows Ma's Vsd alone, 50.9 deg at best. Not
   kept.
3. A shift that follows the input (an ideal 1 or 2 Mohm from s to vss with
   XMSB cut), schematic: 50.9 and 56.0 deg, with Ma's Vsd far off the
   rejection null at 1.65 V. Not kept.
4. The gate damping's RC, schematic: four times the resistor gave 53.8 deg;
   a larger capacitor lowers the gate pole and costs margin at ff_hot,
   100 pF, 200 uA, and a smaller one costs gain margin.
5. The resistor alone, extracted: L 13, 17 and 20 gave 50.9, 53.3 and
   54.7 deg with 7.17, 6.84 and 6.63 dB.

*Fix.* XRZ is 4.2 kohm (L 17; 4.7 kohm since note 1.31), which puts the RC
corner just above the light-load crossing at 0 pF, where its lead makes up
for the output node's damping. The start-up changes of note 1.29 took 0.2
deg from ff_hot, 100 pF, 200 uA (49.9 deg), and XCZ went from 6 to 5.2 pF
for it (50.14 deg; CZ at 4.6 pF gave the same there and 50.2 deg at the 0 pF
point). In a stability run of every row's points at the three corners
(extracted core) the input-range points read 51.5 deg and 6.96 dB at worst
(ss, 1.95 V, -40 C, 40 uA, 0 pF; 6.84 dB at 100 uA), and every point at 100
pF holds, 50.14 deg at worst (ff_hot, 200 uA).

1.31 Phase margin between the sampled loads at ff_hot
-----------------------------------------------------

At ff_hot with 100 pF the loop held 49.91 / 49.70 / 49.82 deg at 125 / 150 /
175 uA, between the sampled loads of 100 and 200 uA (50.68 and 50.14 deg),
with the gain margin at 24.0 dB (stability bench, extracted core, single
runs). The row ``phase_margin_between_loads`` now samples these loads at the
three corners.

*Cause.* The first suspect, the gate capacitance of the start-up side pair's
eight fb fingers, is not it. Trials on the extracted netlist at ff_hot, 150
uA, 100 pF: the side pair's fingers cut to a quarter of their width, 49.77
deg; the side pair taken out, 50.13 deg; every wiring capacitance of fb
moved to vss, 49.94 deg; seven of the eight fb fingers taken out, 50.56 deg,
more than with no side pair, because that changes the pair's split. The bias
line nb is: at the crossing it moved by 4.8 % of fb, and an ideal 2 pF from
nb to vss gave 51.38 deg. Its wiring ran beside the output (20 fF), the gain
stage's s node (27 fF), the tail (22 fF) and the side pair's sidea and
excess nodes (25 fF, sidea swinging 1.2 times fb). Moving the coupling to
the output alone to vss gave 51.24 deg, and the side pair's couplings alone
50.10 deg. The same coupling to the output had given the 0 pF light-load
points at ss, 1.95 V, -40 C a lead: with it moved to vss the margin at 30 uA
fell from 51.34 to 50.24 deg.

*Attempts* (extracted core, drawn by the layout script, single runs):

1. The side pair at a quarter of its width (XMSA W 0.5, XMSB W 4 in eight
   fingers): 48.76 deg at ff_hot, 150 uA. The redrawn wiring put 22 fF from
   fb and 13 fF from the excess node onto nb. Not kept.
2. A 1 pF MIM from nb to vss: 51.74 deg at ff_hot, 150 uA, and 49.96 deg at
   ss, 1.95 V, -40 C, 30 uA, 0 pF, a load that no row sampled (51.34 deg
   before). With 0.3 pF the two read 51.66 and 50.25 deg, and the 0.3 pF
   taken out of that extraction left 51.71 deg: the MIM's top plate took nb
   from the bus to a trunk of its own, clear of the output. Not kept.
3. A 2 pF MIM on nb with the gate damping resistor XRZ at 4.7 kohm (L 19)
   for the lead at 0 pF: every margin row held (51.92 deg at ff_hot, 125 uA;
   50.67 deg at ss, 1.95 V, -40 C, 10 uA, 0 pF), but the rejection at
   100 kHz fell to 34.8 / 38.4 / 33.6 dB (tt / ss_cold / ff_hot) from 37.2 /
   42.5 / 35.9 dB, and to 12.0 dB at worst over the 90 mismatch samples
   (psrr bench, 30 samples a corner) against 17.4 dB. With the MIM taken out
   of that extraction tt read 34.7 dB: nb's move to its own trunk cost it.
   On the earlier extraction, moving every coupling of nb except those to
   vin and vss to vss gave 34.1 dB at tt, each of a dozen nets carrying 0.2
   to 0.8 dB. The same MIM moved into celer_gain, so that nothing else in
   the side column moved, gave 10.8 dB at worst. Not kept.
4. The bypass as four lvt nfets, W 8, L 8 (1.7 to 1.8 pF of gate), drawn as
   small devices so that nb keeps its bus line, with XRZ at L 19: 51.18 deg
   at ff_hot, 150 uA, 51.33 deg at the ss point, rejection 36.8 / 41.2 /
   35.5 dB and 19.1 dB at worst with mismatch, but the line step at
   ss_cold, 100 uA rose from 124.1 to 185.3 mV. On the earlier extraction
   an ideal 0.4, 0.9 or 1.8 pF on nb gave 178 to 201 mV: on the falling
   input edge nb dips by 13 mV, and that dip holds the output down. Not
   kept.
5. Cc from 3.5 to 3.7 pF (W 43) with XRZ at L 19: kept. On the earlier
   extraction Cc at W 44 gave 51.29 deg at ff_hot, 150 uA and 48.71 deg at
   the ss point, W 40 gave 47.84 and 54.42 deg; XRZ at L 19 adds 1.0 deg at
   the ss point and nothing at ff_hot. W 44 with L 21, drawn, read 51.29 and
   50.62 deg but 14.8 dB at worst with mismatch and 6.48 dB of gain margin.

*Fix.* Cc is 3.7 pF and XRZ 4.7 kohm; nb is left as drawn, because every way
found to hold it still cost the rejection or the line step. The clean-clone
run repeats these figures of the single runs before it (drawn): 50.54 deg at
ff_hot, 150 uA (50.80 at 125 uA, 50.61 at 175 uA), 50.98 deg at ss, 1.95 V,
-40 C, 30 uA, 0 pF (51.66 at 10 uA), 6.65 dB of gain margin at 100 uA there;
rejection at 100 kHz 37.0 / 41.8 / 35.8 dB with 16.6 dB at worst over the 90
mismatch samples (24 below 30 dB, against 28); load-step undershoot 881 mV
at ff_hot against 872, settling 9.05 against 9.09 us, line step 123.7
against 124.1 mV. There regulation_mismatch reads 36.5 % (tt, sample 29)
against 36.3 %, and the accuracy row 1.91 % against 2.30 %. The rows of
``phase_margin_input_range`` and ``gain_margin_input_range`` now also sample
10 and 30 uA, where the 0 pF margin at ss, 1.95 V, -40 C came nearest 50 deg
in these attempts.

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

3. Load-tracking amplifier bias
===============================

3.1 Circuit
-----------

MT in celer_pass is three of MP's 5 um fingers at its L 0.18, so it carries
I_MP/K with K = 80. Its drain (``track``) reaches celer_ea through a pfet
cascode with its gate at pc. The cascode's source-gate drop is near 1.1 V at
0.2 to 1.5 uA, so ``track`` sits at 1.31 to 1.44 V up to 100 uA of load and MT
copies MP within 10 % up to 300 uA. Below the cascode, one nb unit is the dead
zone and two nfet units are the tracking diode (node ``tracked``).

The diode feeds the tail through six units in series with six nb units, which
limit the feed, and feeds the top-source diode through one unit in series
with one nb unit. The top sources mirror their diode three to one, so each
rises by exactly half the tail's rise and the folded branches keep their
current at every load. pb is no longer used in the core, because the top
sources take their gate from their own diode, which carries four nb units of
base current and the tracked feed.

3.2 Attempts on the loop rows
-----------------------------

Attempts 5 to 8 follow the four of Section 2 and use the tracking bias. Their
figures come from a scratch harness that writes the blocks with the sizes
named and runs the project's stability, psrr, load-step and start-up decks at
the three corners, schematic with estimated wire loads. Stability is taken at
0, 100 uA, 1 mA and 5 mA with 0, 3, 10, 30 and 100 pF. Each cell gives
tt / ss_cold / ff_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizing
     - Worst margin (deg)
     - Rejection at 100 kHz (dB)
     - DC spread (dB)
     - Undershoot (mV)
   * - 5
     - K 80, M13 W 330 L 4, Cc 4 pF, tail base three nb units, tail feed
       gain 3 limited at twelve units, twelve top-source units a side
     - 26.5 / 32.1 / 23.2
     - 32.6 / 30.7 / 33.6
     - 15.3 / 19.2 / 13.4
     - 470 / 627 / 377
   * - 6
     - As 5, M13 W 660 L 4 (C1 doubled), tail base one unit
     - 47.9 / 50.5 / 45.9
     - 26.3 / 25.2 / 26.3
     - 0.3 / 14.8 / 8.5
     - 867 / 1069 / 722
   * - 7
     - As 6, tail limit six units, Cc 3.5 pF
     - 51.6 / 54.4 / 51.0
     - 24.9 / 23.5 / 25.3
     - 3.4 / 17.0 / 5.2
     - 958 / 1196 / 783
   * - 8
     - As 7, M13 L 5, Cc 3.9 pF, mirror w 4.5 (the circuit in circuits/)
     - 57.1 / 58.9 / 53.0
     - 23.2 / 21.8 / 23.7
     - 7.2 / 19.6 / 1.0
     - 1372 / 1653 / 1129

Attempt 5 meets the rejection row at every corner but leaves 23 degrees at
100 uA and 0 pF. The binding points of every attempt lie at 100 uA, where
the rejection also lies, so the tracking bias separates the no-load point
from 100 uA but not the two demands at 100 uA from each other. At 100 uA the
rejection goes as A2*beta*gm1/C1, the Cc loop at 0 to 30 pF crosses near
A2*gm_c/C1, and the lead at 100 pF needs gm_c several times beta*gm1. Raising
the tracking gain to lift gm1 at 100 uA (tail gain 6 over attempt 5) gave
36 dB of rejection and 18 degrees at 100 uA and 100 pF. About 20 further
sizings between attempts 5 and 8 stayed on the same line, 3 to 4 degrees
of margin for each decibel of rejection, as in Section 2.

The phase margin rows were given priority. Attempt 8 holds them with room for
the drawn core, which costs up to 6 degrees at 100 uA and 3 pF. The rejection
at 100 kHz, the DC spread and the undershoot stay in the pending list with
the best figures above. The undershoot grew with C1, and a slew assist on
``ea`` with no quiescent current and no capacitor was not tried.

The DC spread at ss_cold comes from the 100 uA end: its DC rejection is 78 to
80 dB there against 60 to 62 dB at 5 mA, while at tt and ff_hot the two ends
lie within 1 to 7 dB.

3.3 Currents against load
-------------------------

The table below gives the amplifier's tail and folded currents and MT's
current against I_MP/80, from ``make currents`` (schematic). Each cell gives
tt / ss_cold / ff_hot. The folded branches are the mean of the two sides,
which differ by less than 0.3 %.

.. list-table::
   :header-rows: 1

   * - Load
     - Tail (uA)
     - Folded branch (uA)
     - MT / (I_MP/80)
   * - 0
     - 0.48 / 0.34 / 0.65
     - 5.75 / 4.02 / 7.82
     - 1.07 / 1.04 / 1.08
   * - 100 uA
     - 1.82 / 1.54 / 2.02
     - 5.76 / 4.02 / 7.84
     - 0.98 / 0.95 / 1.00
   * - 300 uA
     - 2.81 / 2.13 / 3.47
     - 5.74 / 4.01 / 7.83
     - 0.93 / 0.89 / 0.95
   * - 1 mA
     - 3.23 / 2.31 / 4.31
     - 5.73 / 4.00 / 7.80
     - 0.85 / 0.76 / 0.87
   * - 5 mA
     - 3.30 / 2.33 / 4.45
     - 5.73 / 4.00 / 7.81
     - 0.46 / 0.24 / 0.64

At no load MT carries 0.18 to 0.23 uA against a dead zone of one nb unit
(0.34 to 0.65 uA), so no tracked current reaches the amplifier. At 100 uA the
tail is 3.1 to 4.5 times its no-load value. At 300 uA it has reached 78 to
91 % of its full-load value, where the limit holds it. The folded branches
move by less than 0.5 % from no load to 5 mA, as the branch-neutral feed
intends. Above 1 mA MT leaves its copy of MP, because ``track`` rises to
1.6 to 1.8 V and MT's drain-source voltage falls. The limit holds the feeds
there, so that error does not reach the amplifier.

3.4 Feeds frozen
----------------

``make frozen`` runs psrr and stability at 100 uA with the feeds into the
tail and the top-source diode frozen (their gates keep the DC value and see no
signal), beside the same runs with the feeds live, both on the schematic. The
rejection at 100 kHz moves by less than 0.01 dB at every corner (23.25,
21.77 and 23.68 dB live at tt, ss_cold and ff_hot). The margin at 100 uA moves
by at most 2 degrees over 0 to 100 pF, frozen above live at 30 pF
(60.9 against 59.2 degrees at tt) and below it at 3 pF (57.6 against 58.6).
The positive loop through Cc and MT is therefore too weak to matter, as the
branch-neutral feed intends, and no filtered feed of gm_c was added.

4. Crossing corners
===================

``make crossings`` runs the shortest bench of each block once at three
crossing corners: ss at -40 C with resistors and capacitors low, at 1.95 V and
at 1.65 V, and ff at 85 C and 1.65 V with resistors and capacitors high. The
figures below are from one run of ``make crossings CROSSINGS_JOBS=6`` on the
load-tracking circuit before the cascoded diode, with the extracted core and the other blocks as
schematics (2 min 42 s). Stability was run at 0, 100 uA and 5 mA with 0 and
100 pF.

The table gives the worst figure of each bench over the three crossings.

======================  ==================  ============================  ======
Figure                  Worst               Crossing                      Limit
======================  ==================  ============================  ======
bias_start_us           0.067 us            ss, -40 C, 1.65 V             30
vout_error_pct          0.23 %              ff, 85 C, 1.65 V              3
vout_1ma_error_pct      0.011 % (nominal)   ss, -40 C                     3
phase_margin_deg        57.9 deg            ff, 100 uA, 100 pF            50
startup_us              22.5 us             ss, -40 C, 1.65 V, no load    30
overshoot_pct           0.72 %              ss, -40 C, 1.95 V, no load    5
psrr_100k_db            20.8 dB             ff, 85 C, 1.65 V              30
psrr_dc_100u_db         74.2 dB             ff, 85 C, 1.65 V              50
psrr_dc_5m_db           55.7 dB             ss, -40 C, 1.65 V             50
psrr_dc_spread_db       37.7 dB             ss, -40 C, 1.65 V             6
psrr_1m_db              8.6 dB (stretch)    ss, -40 C, 1.65 V             20
======================  ==================  ============================  ======

Every block works at the crossings, and every row that the normal corners
meet is met there too. The stability bench, which missed at 12 of 18 points
on the first circuit (29.2 degrees), now reads 57.9 degrees at worst. The three
rejection rows missed here are the ones already missed at the normal corners
and held in the pending list with their attempts (Section 3). The crossings
move them further: the rejection at 100 kHz is 0.3 dB lower at ff with
resistors and capacitors high than at ss_cold (the cause was not traced), and
the DC spread
grows to 37.7 dB at ss with passives low and 1.65 V, where the rejection at
100 uA rises to 93.4 dB while that at 5 mA falls to 55.7 dB. These crossing
figures stand in the pending list under the rows they miss.

4.1 On the cascoded diode
-------------------------

``make crossings CROSSINGS_JOBS=7`` was run again on the circuit with the
cascoded diode and the slew assist (5 min 18 s), with the line step added to
its benches. The worst figures are below, extracted core.

======================  ==================  ============================  ======
Figure                  Worst               Crossing                      Limit
======================  ==================  ============================  ======
bias_start_us           0.067 us            ss, -40 C, 1.65 V             30
vout_error_pct          0.53 %              ff, 85 C, 1.65 V              3
phase_margin_deg        50.8 deg            ss, -40 C, 1.65 V,            50
                                            100 uA, 100 pF
gain_margin_db          6.28 dB             ss, -40 C, 1.95 V,            6
                                            100 uA, 0 pF
startup_us              18.4 us             ff, 85 C, 1.65 V, no load     30
overshoot_pct           1.34 %              ff, 85 C, 1.65 V, no load     5
psrr_100k_db            34.8 dB             ss, -40 C, 1.95 V             30
psrr_dc_5m_db           59.9 dB             ss, -40 C, 1.65 V             50
psrr_dc_spread_db       16.5 dB             ss, -40 C, 1.65 V             6
psrr_1m_db              15.0 dB (stretch)   ff, 85 C, 1.65 V              20
line_step_mv            121.5 mV            ss, -40 C, 5 mA               50
======================  ==================  ============================  ======

The rejection at 100 kHz holds at the crossings (34.8 to 38.3 dB) and the
loop keeps its margins. The line step misses at every crossing, 87.8 to
95.9 mV at 100 uA and 63.5 to 121.5 mV at 5 mA: with the resistors low the
load-tracked shift is smaller and Ma has less source-drain voltage to give at
5 mA. Neither assist fires there (at most 5 nA of push). The DC spread is
smaller than on the earlier circuit (16.5 against 37.7 dB) and stays pending.

5. Vds-matched diode and slew assist
====================================

5.1 Circuit
-----------

The gain stage's diode is Ma (five units, each an exact copy of MP's unit)
with a cascode Mc inside it: Ma's drain is the node x, Mc runs from x to
``gate`` in its own nwell on x, and its gate is vbx. vbx is the gate less a
shift, filtered by 2 Mohm of res_high_po and a 5 pF MIM (10 us). The shift is a
fixed part, 0.8 of an nb unit through eight 50 kohm segments, and a part that
grows with load, a copy of M13 at 1/786 of its size sinking from the fourth
segment. A proportional clamp (an nfet pair with a 1:4 offset, one nb unit of
tail) discharges vbx when it stands more than about 25 mV above the shift
node s; a pfet pair does the same where s is too low for the nfet pair, and a
third pair charges vbx when it stands about 45 mV below s. In power-down the
string is opened and vbx is clamped to vss. A series 1 kohm and 6 pF from the
gate to vin damps the gate above a few MHz. M13 is W 858, L 6.5 and Cc is
3.5 pF.

celer_boost adds a class-B push into ``ea`` from a common-gate detector whose
source takes vout through a 1 pF MIM (the rate push), a level push from a
replica-referred detector enabled from fb, and a rate pull, every detector
referred to vss and every current a copy of an nb sub-unit; a weak device
precharges the rate detector's source at start-up. Its rest current is 0.55 /
0.95 / 1.31 uA at ss_cold / tt / ff_hot (quiescent, schematic, the regulator
with and without celer_boost in a scratch copy), over the plan's 1 uA at
ff_hot. The amplifier gained a start-up tail from a side pair.

The figures in this section are from single-bench runs
(``signoff sim signoff/celer_rail.toml BENCH --corner CORNER``) with the core
extracted unless ``--schematic`` is named, or from scratch runs of the same
decks with one device edited in the extracted netlist, named as such.

5.2 Where the cancellation sits
-------------------------------

The cancellation has one null in the fixed shift. Edits of XMSB's width in
the extracted netlist (psrr at each corner, 100 uA, 100 pF, before the fast
path's tail and the load-tracked sink were raised) gave the rejection at
100 kHz below. One nb unit is W 2.

======  =========================
XMSB W  tt / ss_cold / ff_hot (dB)
======  =========================
1.4     27.9 / 26.4 / 27.5
1.5     36.6 / 34.2 / 35.3
1.55    44.8 / 40.9 / 40.6
1.6     50.2 / 54.5 / 43.2
1.65    41.2 / 42.5 / 39.9
1.7     37.2 / 37.4 / 36.8
1.85    32.2 / 31.6 / 32.2
2.0     30.1 / 29.2 / 30.1
======  =========================

The window for 30 dB is about -10 to +15 % of the fixed shift current around
W 1.6, which is the value in the circuit. The null moved from W 2 on the
schematic to W 1.6 with the drawn capacitance on ``ea`` (note 1.23).

The rejection at 100 kHz and 5 mA, which the plan holds at no less than the
14.7 dB of the circuit before the cascoded diode (ss_cold), reads 26.4 /
22.0 / 26.1 dB (tt / ss_cold / ff_hot) in the clean-clone run, extracted
core; at 100 uA the same run reads 36.5 / 41.6 / 35.2 dB.

5.3 Attempts on the rows still missed
-------------------------------------

psrr_100k_mismatch, at least 30 dB over 30 samples a corner:

1. XMSB one nb unit, schematic, psrr at the three corners with 30 samples:
   15.5 dB at ss_cold (sample 10), 20.6 dB at tt, 23.5 dB at ff_hot; 13 of 90
   samples below 30 dB.
2. XMSB 0.8 unit at the extracted null, ss_cold with 30 samples: 11.1 dB
   (sample 10), 10 of 30 below 30 dB, while the nominal run reads 54.5 dB.
3. XMSB as a composite of 20 units (four wide, five in series), ss_cold with
   30 samples: 14.1 dB (sample 10), 6 of 30 below 30 dB. The stack copied
   10 to 30 % less current than its W/L, more at ff_hot, which moved the
   nominal figures off the null (39.4 / 46.0 / 30.1 dB), and the core grew by
   2000 um2, so it was not kept.

In sample 10 nb sits 19 mV below its nominal level and the string carries
35 % less current, with XMSB's own mismatch cut five times in attempt 3. The
shift current follows nb, whose diode in celer_bias is one W 2, L 2 unit, so
the lever is the area of the bias reference, which also sets the no-load
error and the DC spread. The row stays pending with attempt 2's design.

load_undershoot, at most 300 mV:

1. Proportional clamp and stacked push, schematic: 552 / 601 / 517 mV
   (tt / ss_cold / ff_hot).
2. The same circuit extracted, with the shift at the null: 1865 / 1773 /
   1713 mV. Removing the extracted capacitors of the assist and of the gain
   stage's own nets in the tt run gave 710 mV, and those of the push mirror's
   gate dq alone (172 fF) 1250 mV. The push is set by the detector's
   capacitor current C dvout/dt, which the wiring on dq delays. Doubling the
   pitch of the side column's tracks cut dq to 144 fF and the undershoot to
   1541 mV at tt, at 79849 um2 of core, and was not kept.
3. The detector's capacitor from 0.2 to 1 pF: 789 / 710 / 870 mV. Edits of
   the extracted netlist at tt gave 1319, 1095, 789, 577 and 532 mV for 0.4,
   0.6, 1, 2 and 4 pF, and in every case the output then rises to within
   5 mV of vin at about 5 MHz while x stands at vin (R4-2). 1 pF is kept.
4. The fast path's tail from a quarter to one nb unit: 672 / 710 / 683 mV;
   with the load-tracked sink doubled (line_step, below): 672 / 710 / 679 mV.
5. A precharge device for the detector's source (note 1.25), needed for a
   clean start-up with the 1 pF capacitor, takes part of the detector's
   signal: 798 / 849 / 895 mV, the circuit as it stands. Edits of the
   extracted netlist at tt gave 1074, 942 and 808 mV for the device at
   L 0.5, 1 and 2 (W 0.5); L 4 no longer prevented the start-up overshoot.

The row stays pending at 798 / 849 / 895 mV, with 672 / 710 / 679 mV the best
recorded (attempt 4, whose start-up overshot at a crossing corner). The loop passes through ``ea``,
which carries M13's 31 pF, so by estimate the push must deliver about 1 mA
for 100 ns, and the diode starves while vbx moves from its 100 uA level to its
5 mA level (0.92 to 0.48 V at tt in the traces of attempt 3, extracted).

load_overshoot, at most 300 mV (project row):

1. Rate pull, schematic: 394 / 246 / 542 mV.
2. A held pull cut it to about 350 mV but oscillated at 0 pF with no load,
   and was not kept.
3. Edits of the extracted netlist at ff_hot: the pull's capacitor from 0.2 to
   1 and 2 pF, its detector five times wider, its output four times wider:
   540 to 544 mV in every case. The output runs to the input on the release
   while ``ea`` falls at about 0.1 V/us. The pull's tail (four nb units, about
   1.9 uA) caps the detector current below its threshold, so the pull never
   fires on the 1 us release.

The row stays pending at 394 / 246 / 542 mV (extracted, single runs).

load_settle, at most 5 us: 4.99 / 7.85 / 4.57 us with the shift at the null
and the 1 pF detector, 5.34 / 9.57 / 4.83 us with the load-tracked sink
doubled, 5.38 / 10.38 / 4.85 us with the detector's precharge. The settling
follows the undershoot and the vbx recovery above, and stays pending with
them.

line_step, at most 50 mV (project row), 100 uA and 5 mA, both edges:

1. Proportional clamp, schematic: 45 / 45 / 48 mV at 100 uA, 110 / 237 /
   87 mV at 5 mA (tt / ss_cold / ff_hot).
2. Extracted, shift at the null, ss_cold: 372 mV at 100 uA and 259 mV at
   5 mA, both on the falling edge (52 and 404 mV on the schematic). With the
   wiring on the fast path's nodes (trip 107 fF, qv 86 fF) removed from the
   extracted netlist the 100 uA figure was 79 mV.
3. The fast path's tail from a quarter to one nb unit (1.2 uA more supply
   current at tt): 153 mV at 100 uA and 257 mV at 5 mA, ss_cold.
4. The load-tracked sink doubled (W 0.84), so Ma keeps about 0.3 V at 5 mA:
   122.7 / 137.6 / 112.2 mV at 100 uA and 27.6 / 24.5 / 46.9 mV at 5 mA;
   with the string switch of note 1.24, 110.7 mV at 100 uA and 24.2 mV at
   5 mA (ss_cold).
   Edits of the extracted netlist at ss_cold, 100 uA, then gave 178 to 239 mV
   with the discharge device at 1/5 to 1/2 of its size, 147 mV at twice its
   size and 131 and 145 mV with a 2.5 and a 1 pF filter capacitor.

The 5 mA figures are met. At 100 uA the clamp discharges vbx in bursts of
about 180 mV 0.2 us apart, which the drawn wiring's delay causes; the row
stays pending at 110.7 mV (ss_cold). Neither assist fires on either edge: the largest
push is 17 nA (ff_hot, 100 uA) and the largest pull 30 pA (ff_hot, 5 mA),
against the microamps that a firing assist delivers.

5.4 Figures of the clean-clone run
----------------------------------

The whole sign-off of ``.ci/run`` on a clean clone, core extracted, gives the
rows of this section as follows: psrr_100k_mismatch 16.6 dB at ss_cold
(24 of 90 samples below 30 dB), load_undershoot 739 / 762 / 881 mV (tt /
ss_cold / ff_hot), load_overshoot 394 / 246 / 542 mV, load_settle 5.20 /
9.05 / 4.81 us, line_step 115.9 / 123.7 / 97.3 mV at 100 uA and 27.8 /
25.0 / 47.1 mV at 5 mA, ringing_0pf 0.041 at worst, phase margin 51.7 deg
(50.9 deg at the knees, 50.5 deg between the sampled loads), gain margin
8.17 dB, start-up 26.8 us at worst with 2.84 % of overshoot (ff_hot). Each
missed row stands in the pending list with these figures.
