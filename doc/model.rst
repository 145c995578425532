.. ===========================================================================
.. model.rst: Python model of Celer-Rail and its records
.. ===========================================================================

===================
Celer-Rail model
===================

1. Model
========

The model (``tools/model``) solves the small-signal node equations of the
regulator at five nodes, the output, the amplifier output ``ea``, the pass
gate, and the gain stage's inner nodes x (Ma's drain, Mc's source) and vbx
(Mc's gate), with the supply ripple as the input. The loop is opened at the
gate wire as the stability bench opens it, so the loop gain T(s) carries all
three loops of the architecture, Section 1 (the feedback path through the
divider, the Cc loop through nodea and the load-tracking loop through MT).
Rejection, loop gain and the noise gain are rational functions of s, built with
numpy and handed to python-control.

The equations below are the sums of currents leaving each node, as
``tools/model/regulator.py`` writes them.

::

  vout  Y_o v_o + (gm_p - s c_gd) v_g                              = (gm_p + g_ds + s c_db) v_in
  ea    -(gm1 beta + Y_c) v_o - Y_e v_e - h_t gm_t v_g            = -(y_ei + h_t gm_t) v_in
  gate  -s c_dg v_o + gm2 v_e + Y_g v_g
          - (gm_c + g_dc + s c_gx) v_x + gm_c v_b                  = s (c_gv + c_gs) v_in
  x     (gm_a - g_dc - s c_xg) v_g + Y_x v_x - gm_c v_b            = (gm_a + g_da + s c_xv) v_in
  vbx   -k_g v_g - k_e v_e + (1 + s tau_b) v_b                     = k_v v_in

  Y_o = g_ds + g_div + s (C_L + c_db + c_gd + c_core_out)
  Y_e = g_ea + s C1,  Y_c = s Cc p / (s + p)
  Y_g = g_dc + g_g + s (c_gate_core + c_gate_pass),  Y_x = g_da + gm_c + g_dc + s c_x

The last three rows are the gain stage. Ma carries
i_a = gm_a (v_in - v_g) + g_da (v_in - v_x) from the input into x, and Mc
carries i_c = gm_c (v_x - v_b) + g_dc (v_x - v_g) from x into the gate. g_da is
Ma's output conductance, referred to x; g_g is the rest of the gate's
conductance (M13 and the shift string). vbx is the gate shifted down by the
string and filtered: a DC gain k_g from the gate, small gains k_e and k_v from
the amplifier output (the load-tracked part of the shift) and the supply, and
one pole at 1/tau_b, the filter's corner.

Two closed forms follow with vbx quiet, above the filter's corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Equation
     - Meaning
   * - Cascoded diode's conductance
     - y_d = g_dc + (gm_c + g_dc)(gm_a - g_dc)/Y_x, about gm_a - g_da gm_a/gm_c
     - the plain diode's gm_a + g_da less about g_da (1 + gm_a/gm_c); with
       gm_c near gm_a that is the architecture's 2 g_da/gm_a, and the stage's
       gain gm2/y_d rises by as much
   * - Gate per volt of supply, M13's current held
     - (gm_a + g_da)/(gm_a - g_dc + Y_x (g_dc + g_g)/(gm_c + g_dc)), about 1 + g_da/gm_a
     - Ma's source-drain voltage carries the ripple as MP's does; MP's gds
       current cancels where g_da/gm_a = g_ds/gm_p

Below the corner vbx follows the gate, x follows it too, and the diode is a
plain one again: the gate follows the input by 1. With k_g = 1 and an ideal
Mc the gate's response is (gm_a + g_da)(1 + s tau_b)/(gm_a (1 + s tau_b) + g_da),
a zero at the filter's corner and a pole (1 + g_da/gm_a) above it
(tests/test_model.py holds this and the two closed forms as known answers).

Every parameter comes from a block simulation at the same corner and load,
never from a regulator run, and none from a size in circuits/. The block runs
are listed below.

.. list-table::
   :header-rows: 1

   * - Deck (benches/model)
     - Block
     - Figures taken
   * - divider.sp
     - celer_divider at code 100
     - beta, resistance, noise at fb
   * - pass_sweep.sp, pass.sp
     - celer_pass with MT's drain held at vout
     - gate voltage for the load, gm_p, g_ds, gm_t, gate and drain capacitances
   * - core_sweep.sp, core.sp
     - celer_core with celer_bias, every port held but the pass gate
     - gm1, g_ea, C1, Cc and the nodea pole, supply feed into ``ea``, tracking
       gain, imbalance current, and the operating point of the gate, x and vbx
   * - gain.sp
     - celer_core with celer_bias at core.sp's operating point, with the
       gate, x and vbx held there by voltage sources
     - gm2, gm_a, g_da, gm_c, g_dc, g_g, the capacitances at the gate and x,
       and vbx's filter (k_g, k_e, k_v, tau_b)
   * - core_noise.sp
     - celer_core with celer_bias, ``ea`` held at DC only
     - amplifier noise referred to fb
   * - rail.sp
     - celer_rail, 100 pF and the bench's load
     - transistor rejection and output noise, for comparison only
   * - rail_held.sp
     - celer_rail as in rail.sp, with 1 F from ``ea`` to vss
     - transistor rejection with the loop held (the open-loop path through MP
       and the gain stage), for comparison only

The pass device's operating point is the gate voltage at which MP carries the
load plus the divider current at 1.4 V, and the core's is the ``ea`` voltage at
which the gain stage sets that gate voltage. MT's current from the pass run is
fed into the core's ``track`` port. gain.sp drives one held node at a time (the
input, ``ea``, the gate, x, vbx) and reads the current of each hold. Each
device figure is one entry of that admittance table: gm_c is x's current per
volt on vbx, g_dc follows from the gate's current per volt on x, gm_a from x's
current per volt on the gate, g_da from x's current per volt on the input,
k_g, k_e and k_v from vbx's currents over its own conductance, and tau_b is
vbx's capacitance over that conductance. The holds must carry less than 1 % of
the core's supply current at DC, or the run fails. The inner nodes are
``xcore.xgain.x`` and ``xcore.xgain.vbx`` in the schematic, and
``xcore.xgain_x`` and ``xcore.xgain_vbx`` in the flat extraction; the bench
takes the instance name from circuits/celer_core.spice and fails if the
netlist lacks either net. Conductances are read at 100 Hz, capacitances at
100 kHz and the Cc path at 1 MHz. The model's noise covers the amplifier and
the divider, and its offset is the systematic part only (the amplifier's
imbalance current over gm1). Mismatch is not modelled.

The gain-stage figures at 100 uA from the command bench's runs of Section 2
(schematic) are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gm_a, g_da (uS)
     - 687, 52.6
     - 1650, 76.5
     - 547, 43.9
   * - gm_c, g_dc (uS)
     - 700, 35.8
     - 1568, 81.5
     - 558, 33.6
   * - g_da/gm_a (Ma) against g_ds/gm_p (MP)
     - 0.077, 0.056
     - 0.046, 0.055
     - 0.080, 0.057
   * - y_d/(gm_a + g_da)
     - 0.870
     - 0.915
     - 0.866
   * - Gate per volt of supply, vbx quiet
     - 1.067
     - 1.040
     - 1.069
   * - vbx: k_g, corner 1/(2 pi tau_b)
     - 0.987, 12.1 kHz
     - 0.009, 11.7 kHz
     - 0.980, 15.0 kHz
   * - Operating point: gate, x, vbx (V)
     - 1.101, 1.658, 0.879
     - 0.737, 1.012, 0.000
     - 1.446, 1.793, 1.180

At ss_cold the shift string has run out of room: vbx and the shift node sit
within 7 mV of vss at every load of Section 3 (0.4 mV at 100 uA, as in an
operating point of celer_rail at the same corner), so vbx hardly follows the
gate (k_g 0.17 at no load, 0.009 at 100 uA), Mc is held on hard and Ma's
source-drain voltage at 100 uA is 0.64 V, where its g_da/gm_a (0.046) falls
short of MP's (0.055).
The model reads this from the block runs and agrees with the transistors
there too (Section 2).

2. Command bench
================

The ``model`` bench (``python3 -m tools.model.bench``) runs the block decks and
the two transistor decks at 100 uA and 100 pF and prints the figures below.
Any failed run, error in an ngspice log or missing table exits with 1. A run
takes about 18 s with the core as a schematic. The figures in this table come
from ``signoff sim signoff/celer_rail.toml model --corner tt,ss_cold,ff_hot
--schematic``, with the first gain stage with the cascode Mc and the filtered
vbx, before the shift was set on the extracted core and the fast paths and
the slew assist were resized (Celer-Rail design notes, notes 1.23 to 1.26);
they were not run again on the present circuit. On the present circuit, with
the core extracted, ``model_agreement`` reads 0.51 dB at tt in the whole
sign-off run of ``.ci/run`` on a clean clone. The model's records that drew
the datasheet's curves (``make model-records``, tt, extracted core) were
made on an earlier circuit, before the hold node and Cc at 3.7 pF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - Rejection at 100 kHz (dB)
     - model
     - 35.86
     - 28.76
     - 36.31
   * - Rejection at 100 kHz (dB)
     - schematic
     - 35.99
     - 28.68
     - 36.47
   * - psrr_100k_delta_db (dB)
     - model against schematic
     - 0.13
     - 0.08
     - 0.16
   * - Rejection at 100 kHz, loop held (dB)
     - model
     - 15.37
     - 12.81
     - 14.44
   * - Rejection at 100 kHz, loop held (dB)
     - schematic
     - 15.46
     - 12.75
     - 14.60
   * - DC rejection (dB)
     - model
     - 77.1
     - 91.6
     - 69.1
   * - DC rejection (dB)
     - schematic
     - 75.2
     - 97.7
     - 67.2
   * - Rejection at 1 MHz (dB)
     - model
     - 24.47
     - 17.34
     - 25.94
   * - Rejection at 1 MHz (dB)
     - schematic
     - 19.45
     - 14.13
     - 21.11
   * - Loop gain at 100 kHz (dB)
     - model
     - 26.8
     - 25.3
     - 26.3
   * - Output noise, 10 Hz to 100 kHz (uV rms)
     - model
     - 432
     - 370
     - 506
   * - Output noise, 10 Hz to 100 kHz (uV rms)
     - schematic
     - 437
     - 378
     - 508

The specification's limit on psrr_100k_delta_db is 3 dB at tt. The held-loop
figures check the gain-stage rows on their own: with ``ea`` held the rejection
is the open-loop path, MP's gds current less what the gate's extra ripple
cancels. Without Ma's gds referred to x (g_da = 0) the same block figures give
1.4 dB held and 23.9 dB closed at tt, and with vbx following the gate at
100 kHz (tau_b = 0) 1.8 and 24.2 dB, so the agreement above rests on both
terms.

3. Records
==========

``make model-records`` runs the bench at 0, 100 uA, 1 mA and 5 mA at tt
(``MODEL_CORNERS`` and ``MODEL_LOADS`` select others) and writes its tables to
build/model/tables. A failed run is listed in summary.md as missing and fails
the target. Since the core has no layout yet, the table below (tt) is from the
same sweep run by hand with the schematic core (``signoff sim
signoff/celer_rail.toml model --corner tt,ss_cold,ff_hot --at
iload=0,100u,1m,5m --schematic``, gathered by ``python3 -m
tools.model.records``). The transistor
margins are from the stability bench at tt
(``signoff sim signoff/celer_rail.toml stability --corner tt --schematic
--at iload=0,100u,1m,5m --at cload=0,100p``), which is not part of the target.

.. list-table::
   :header-rows: 1

   * - Load
     - Rejection at 100 kHz, model (dB)
     - Rejection at 100 kHz, schematic (dB)
     - Margin at 100 pF, model (deg)
     - Margin at 100 pF, schematic (deg)
     - Noise, model (uV rms)
     - Noise, schematic (uV rms)
   * - 0
     - 23.85
     - 23.56
     - 61.2
     - 58.7
     - 1482
     - 1486
   * - 100 uA
     - 35.86
     - 35.99
     - 60.3
     - 56.3
     - 432
     - 437
   * - 1 mA
     - 43.19
     - 44.00
     - 54.2
     - 55.7
     - 260
     - 262
   * - 5 mA
     - 27.15
     - 27.76
     - 84.1
     - 90.3
     - 257
     - 257

Over the three corners and four loads of those runs the largest difference at
100 kHz is 0.81 dB (tt, 1 mA), and the lowest rejection is at ss_cold and no
load (17.65 dB model, 17.57 dB schematic).

The files written are the following.

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - rejection_CORNER_LOAD.csv
     - rejection against frequency, 10 Hz to 100 MHz, model and transistors,
       closed and with the loop held
   * - psrr_100u_CORNER.csv
     - the same at 100 uA, for the datasheet plot
   * - loop.csv
     - model loop gain at DC and 100 kHz, unity crossing and margin, at 0, 3,
       10, 30 and 100 pF for every load
   * - noise.csv
     - model output noise density for every load (each run's own noise.csv
       beside it also holds the transistor density)
   * - summary.md
     - the figures at 100 kHz and the worst cases over load

4. Limits of the model
======================

The model holds the lumped parameters of its block runs at three spot
frequencies, so it follows the regulator where one pole dominates. At 0 pF and
100 uA it places the unity crossing at 8.2 MHz with 39 degrees of margin where
the stability bench measures 12.5 MHz and 44 degrees (tt, schematic), because
the gate, nodea and mirror poles lie within a decade there. Margins from the
model are therefore not used for sign-off, and the stability bench stays the
judge.

Around the loop's crossing (1 MHz at 100 uA and 100 pF) the model's rejection
is 3 to 5 dB high (Section 2). The gain stage is not the cause: with the loop
held the model follows the transistors within 0.6 dB up to 1 MHz and 1.6 dB up
to 10 MHz (tt). The amplifier's supply feed into ``ea`` is: the model takes it
as g + sC with C read at 100 kHz (0.38 pF at tt), while core.sp measures
0.53 pF at 1.26 MHz, and with the cascoded diode cancelling MP's gds this feed
is the main residual path. With core.sp's measured feed put in at each
frequency the model gives 20.83 dB at 1 MHz against 19.45 dB from the
schematic (tt, the run of Section 2, a check outside the bench).
