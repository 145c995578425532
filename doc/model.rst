.. ===========================================================================
.. model.rst: Python model of Celer-Rail and its records
.. ===========================================================================

===================
Celer-Rail model
===================

1. Model
========

The model (``tools/model``) solves the small-signal node equations of the
regulator at three nodes, the output, the amplifier output ``ea`` and the
pass gate, with the supply ripple as the input. The loop is opened at the gate
wire as the stability bench opens it, so the loop gain T(s) carries all three
loops of the architecture, Section 1 (the feedback path through the divider,
the Cc loop through nodea and the load-tracking loop through MT). Rejection,
loop gain and the noise gain are rational functions of s, built with numpy and
handed to python-control.

Every parameter comes from a block simulation at the same corner and load,
never from a regulator run. The block runs are listed below.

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
     - gm1, g_ea, C1, gm2, gm_a, gate capacitances, Cc and the nodea pole,
       supply feed into ``ea``, tracking gain, imbalance current
   * - core_noise.sp
     - celer_core with celer_bias, ``ea`` held at DC only
     - amplifier noise referred to fb
   * - rail.sp
     - celer_rail, 100 pF and the bench's load
     - transistor rejection and output noise, for comparison only

The pass device's operating point is the gate voltage at which MP carries the
load plus the divider current at 1.4 V, and the core's is the ``ea`` voltage at
which the gain stage sets that gate voltage. MT's current from the pass run is
fed into the core's ``track`` port. Conductances are read at 100 Hz,
capacitances at 100 kHz and the Cc path at 1 MHz. The model's noise covers the
amplifier and the divider, and its offset is the systematic part only (the
amplifier's imbalance current over gm1). Mismatch is not modelled.

2. Command bench
================

The ``model`` bench (``python3 -m tools.model.bench``) runs the block decks and
the transistor deck at 100 uA and 100 pF and prints the figures below. Any
failed run, error in an ngspice log or missing table exits with 1. A run takes
about 50 s, most of it the DC sweep of the extracted core. The figures in this
table come from ``signoff sim signoff/celer_rail.toml model --corner tt`` and
``--corner ff_hot``, with the core extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ff_hot
   * - Rejection at 100 kHz (dB)
     - model
     - 22.89
     - 23.17
   * - Rejection at 100 kHz (dB)
     - extracted
     - 22.41
     - 22.75
   * - psrr_100k_delta_db (dB)
     - model against extracted
     - 0.48
     - 0.42
   * - DC rejection (dB)
     - model
     - 76.5
     - 69.7
   * - DC rejection (dB)
     - extracted
     - 74.6
     - 67.5
   * - Rejection at 1 MHz (dB)
     - model
     - 11.96
     - 12.69
   * - Rejection at 1 MHz (dB)
     - extracted
     - 9.42
     - 10.43
   * - Loop gain at 100 kHz (dB)
     - model
     - 24.8
     - 24.7
   * - Output noise, 10 Hz to 100 kHz (uV rms)
     - model
     - 433
     - 507
   * - Output noise, 10 Hz to 100 kHz (uV rms)
     - extracted
     - 438
     - 508

The specification's limit on psrr_100k_delta_db is 3 dB at tt.

3. Records
==========

``make model-records`` runs the bench at 0, 100 uA, 1 mA and 5 mA at tt
(``MODEL_CORNERS`` and ``MODEL_LOADS`` select others) and writes its tables to
build/model/tables. A failed run is listed in summary.md as missing and fails
the target. The table below is from that run, with the core extracted. The
transistor margins are from the stability bench at tt
(``signoff sim signoff/celer_rail.toml stability --corner tt``), which is not part
of the target.

.. list-table::
   :header-rows: 1

   * - Load
     - Rejection at 100 kHz, model (dB)
     - Rejection at 100 kHz, extracted (dB)
     - Margin at 100 pF, model (deg)
     - Margin at 100 pF, extracted (deg)
     - Noise, model (uV rms)
     - Noise, extracted (uV rms)
   * - 0
     - 14.00
     - 13.31
     - 60.4
     - 58.4
     - 1486
     - 1490
   * - 100 uA
     - 22.89
     - 22.41
     - 61.1
     - 57.9
     - 432
     - 438
   * - 1 mA
     - 22.92
     - 22.63
     - 64.6
     - 64.8
     - 260
     - 262
   * - 5 mA
     - 18.46
     - 18.10
     - 96.3
     - 99.9
     - 257
     - 257

The files written are the following.

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - rejection_CORNER_LOAD.csv
     - rejection against frequency, 10 Hz to 100 MHz, model and transistors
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
100 uA it places the unity crossing at 7.2 MHz with 46 degrees of margin where
the stability bench measures 9.1 MHz and 64 degrees (tt), because the gate,
nodea and mirror poles lie within a decade there. Margins from the model are
therefore not used for sign-off, and the stability bench stays the judge.
