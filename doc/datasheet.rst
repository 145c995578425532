.. ===========================================================================
.. datasheet.rst: Celer-Rail capacitor-less LDO datasheet
.. ===========================================================================

==========================================
Celer-Rail 1.4 V capacitor-less LDO
==========================================

1. Design
=========

Celer-Rail is a capacitor-less low-dropout regulator on SKY130 for the
always-on domain of a low-power radio. It makes 1.4 V from a 1.65 to 1.95 V
input for loads of 0 to 5 mA and 0 to 100 pF, over -40 to 85 C, from a 0.7 V
reference supplied from outside.

An NMOS gain stage sits between the error amplifier and the pass gate. M13
sinks a current set by the amplifier, and the diode-connected Ma, tied to the
input, turns it into the pass-gate voltage. Ma is five units of the pass
device's ten, so MP carries twice Ma's current, and the pass gate rides on the
input up to the gate-node pole. Supply ripple then barely moves MP's
source-gate voltage, at light load as at full load, and the rejection rests on
MP's output conductance and on the loop gain.

A cascode Mc inside Ma's diode removes most of that output conductance from
the rejection. Ma's drain x sits under Mc, whose gate vbx is the pass gate
less a shift of 0.14 V at 100 uA and 0.45 V at 5 mA (operating points of the
extracted psrr deck at ss_cold), filtered at 16 kHz. x is then quiet, Ma's
source-drain voltage carries the ripple as MP's does, and the pass gate moves
by just the amount that cancels MP's gds current. The shift has a fixed part,
set on the extracted core where the cancellation is deepest, and a part that
grows with load, so Ma stays saturated at 5 mA. Proportional clamps move vbx
within about a microsecond when the input or the load moves it, and in
power-down vbx is held at vss so that the diode wakes closed.

A slew assist, celer_boost, pushes the amplifier output up when the output
falls fast and pulls it down when the output rises fast. Its detectors take
the output through small MIM capacitors and are referred to vss, so a step of
the input fires neither. On a rising supply, until the bias runs, a hold node
in the same block keeps the amplifier output at vss and the push off, so the
amplifier's start-up tail brings the output up from a defined state, also
after a power-off that left charge on the core's nodes. At rest it draws 0.55
/ 0.95 / 1.31 uA at ss_cold / tt / ff_hot (quiescent, schematic, with and
without celer_boost in a scratch copy), over the plan's 1 uA at ff_hot.

The amplifier's bias follows the load. MT, a 1/80 copy of MP on the same gate,
feeds its current through a cascode into the amplifier. A dead zone keeps the
no-load bias fixed and slow, a gain of three raises the tail and the top
sources together up to 100 uA of load, and series limits stop the rise between
200 and 500 uA. The folded branches keep the same current at every load, so
the tracking opens no positive loop through Cc.

The regulator contains eight blocks, one SPICE file each.

.. list-table::
   :header-rows: 1

   * - Block
     - Subcircuit
     - Content
   * - Bias
     - celer_bias
     - Beta multiplier with a res_high_po resistor, ramp-independent start-up,
       power-down clamps on every bias gate
   * - Error amplifier
     - celer_ea
     - Folded cascode with an nfet_01v8_lvt pair, load-tracking bias
   * - Gain stage
     - celer_gain
     - M13 (W 858 um, L 6.5 um), the diode Ma with its cascode Mc, the
       cascode bias vbx with its shift, filter and clamps, gate damping
   * - Slew assist
     - celer_boost
     - Rate and level push and rate pull on the amplifier output, detectors
       referred to vss, hold of the amplifier output while the bias is down
   * - Core
     - celer_core
     - celer_ea, celer_gain, celer_boost and Cc (3.7 pF MIM); drawn
   * - Pass device
     - celer_pass
     - MP (W 1200 um, L 0.18 um) and its copy MT
   * - Divider
     - celer_divider
     - Two equal res_high_po units with an eight-segment trim string and a
       transmission-gate selector
   * - Clamps and drivers
     - celer_clamp, celer_drive
     - Amplifier output to vss and pass gate to vin in power-down; inverter
       drivers on vin for the clamps and the selector

The controller celer_ctrl (SystemVerilog) runs power-down, wake-up and trim.
Its clock input and every switch driver run from vin, so the regulator can
always be woken.

2. Pins
=======

The regulator's ports are listed below in the order of the ``celer_rail``
subcircuit.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vin
     - supply
     - Input, 1.65 to 1.95 V
   * - vout
     - output
     - Regulated 1.4 V
   * - vref
     - input
     - 0.7 V reference
   * - vss
     - supply
     - Ground
   * - pd
     - input
     - Power-down, active high, at vin levels (from celer_ctrl)
   * - tap0 to tap7
     - input
     - One-hot trim select, at vin levels (from celer_ctrl); tap4 is code 100

The controller's ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - Always-on clock, 1 MHz
   * - rst_n
     - input
     - Asynchronous reset, active low; sets the trim code to 100
   * - en
     - input
     - Enable
   * - vref_ok
     - input
     - Reference declared valid by the system
   * - trim_load, trim_code[2:0]
     - input
     - trim_code is taken at the next rising clock edge with trim_load high
   * - pd
     - output
     - High unless en, vref_ok and rst_n are all high; combinational
   * - ready
     - output
     - High 64 clock cycles after wake-up; cleared at once by pd
   * - tap[7:0]
     - output
     - One-hot decode of the trim code

3. Operating conditions
=======================

The regulator is specified over the conditions below. The corners used by
every figure of this datasheet are tt (1.8 V, 27 C), ss_cold (1.65 V, -40 C,
resistors and capacitors high) and ff_hot (1.95 V, 85 C, both low).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Input voltage
     - 1.65 V
     - 1.8 V
     - 1.95 V
   * - Load current
     - 0
     -
     - 5 mA
   * - Load capacitance
     - 0
     -
     - 100 pF
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Reference
     -
     - 0.7 V
     -
   * - Controller clock
     -
     - 1 MHz
     -

4. Electrical characteristics
=============================

The table below gives each row of the specification as the worst over the
three corners. The figures come from the whole sign-off run
(``signoff run signoff/celer_rail.toml``) of ``.ci/run`` on a clean clone,
with celer_core extracted from its layout and the other blocks as schematics.
The phase margin is the smallest over every unity crossing at 0, 100 uA,
1 mA and 5 mA with 0 and 100 pF. The same run holds 58.8 degrees at 3, 10 and
30 pF (tt, 100 uA, 3 pF), 50.9 degrees at the tracking bias's knees (ff_hot,
200 uA, 100 pF), 50.5 degrees between the sampled loads at 125, 150 and
175 uA with 100 pF (ff_hot, 150 uA) and a gain margin of 8.17 dB at worst
(ff_hot, 100 uA, 0 pF). With typical and slow transistors it also holds
51.0 degrees and 6.65 dB at worst over every crossing of 1.8 and 1.95 V
input with -40, 27 and 85 C, at 0, 10, 20, 30, 40, 100 and 200 uA, 1 and
5 mA, with 0 and 100 pF (ss, 1.95 V, -40 C, 0 pF, at 30 and 100 uA). Fast
transistors are taken at 1.95 V and 85 C only.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Figure
     - Corner
     - Status
   * - Output error, 0 to 5 mA, 1.65 to 1.95 V
     - at most 3 %
     - 0.69 %
     - ff_hot
     - met
   * - Output error at 1 mA with mismatch, 30 samples
     - at most 3 %
     - 1.91 %
     - ss_cold
     - met
   * - Rejection at 100 kHz, 100 uA, 100 pF
     - at least 30 dB
     - 35.8 dB
     - ff_hot
     - met
   * - DC rejection at 100 uA
     - at least 50 dB
     - 64.6 dB
     - ff_hot
     - met
   * - DC rejection at 5 mA
     - at least 50 dB
     - 64.7 dB
     - ss_cold
     - met
   * - DC rejection spread
     - at most 6 dB
     - 27.6 dB
     - ss_cold
     - missed
   * - Rejection at 1 MHz, 100 uA (stretch)
     - at least 20 dB
     - 15.0 dB
     - ss_cold
     - missed
   * - Phase margin, 0 to 5 mA, 0 and 100 pF
     - at least 50 deg
     - 51.7 deg
     - ff_hot
     - met
   * - Load-step undershoot, 100 uA to 5 mA, 100 pF
     - at most 300 mV
     - 881 mV
     - ff_hot
     - missed
   * - Load-step settling to 1 %
     - at most 5 us
     - 9.05 us
     - ss_cold
     - missed
   * - Dropout at 5 mA, ss, -40 and 85 C
     - at most 220 mV
     - 65 mV
     - ss_cold, 85 C
     - met
   * - Start-up to 90 %, 10 us ramp
     - at most 30 us
     - 26.8 us
     - ss_cold
     - met
   * - Start-up overshoot, 10 us ramp
     - at most 5 %
     - 2.8 %
     - ff_hot
     - met
   * - Quiescent current, no load
     - at most 40 uA
     - 39.0 uA
     - tt
     - met
   * - Quiescent current, no load (stretch)
     - at most 25 uA
     - 39.0 uA
     - tt
     - missed
   * - Model against transistors, rejection at 100 kHz
     - at most 3 dB
     - 0.51 dB
     - tt
     - met

The rejection at 100 kHz is 37.0 dB at tt and 41.8 dB at ss_cold, and at
5 mA it reads 26.3 / 22.0 / 26.1 dB (tt / ss_cold / ff_hot) in the same run,
against 14.7 dB at ss_cold before the cascoded diode. Over 30 mismatch
samples a corner it falls below 30 dB in 24 of 90 samples, to 16.6 dB at
ss_cold: the cancellation follows the shift current, which follows the bias
reference. The missed rows stand in the project's
pending list with their best figures and recorded attempts (design notes,
Sections 2, 3 and 5). The load step is a slew of the amplifier output into
M13's 31 pF gate while the cascode bias moves to its full-load level: the
slew assist cuts the undershoot from 1.7 to 1.9 V to 0.74 to 0.88 V, and the
output rings near 5 MHz until the bias settles. A line step of 0.3 V in 1 us
moves the output by at most 47 mV at 5 mA and 124 mV at 100 uA, and fires
neither assist.

The start-up rows are taken with a 10 us supply ramp. The same ramp after
3 us or 1 ms of power-off of the settled regulator, with pd low, reaches
90 % within 26.6 us and overshoots by at most 3.6 % at the three
corners, 0 and 5 mA, 0 and 100 pF. With a 1 ms ramp at ss_cold (no load,
100 pF) the overshoot exceeds 5 %.

5. Power-down and wake-up
=========================

In power-down celer_bias pulls nb, nc and pc to vss and pb to vin and holds
the start-up branch off, celer_clamp pulls the amplifier output to vss and the
pass gate to vin, and MT stops with MP. The output then falls to 0 V through
the divider and the load. The controller holds the regulator in power-down
until the system declares vref valid.

Enable low sets the clamps at once. Enable high releases them at once,
without the clock. The wake-up count and ``ready`` are cleared asynchronously
by enable low, and only their release passes a two-flop synchroniser, so a
pulse shorter than a clock period, or one while the clock is stopped, restarts
the full count. ``ready`` rises 64 clock cycles after wake-up.

The wake-up bench runs the whole regulator with celer_ctrl co-simulated in
Icarus through ngspice's d_cosim, the drivers of celer_drive on vin, the
supply up and a 1 MHz clock, and enables it at 10 us. The figures below come
from the same clean-clone sign-off run as Section 4, with the core extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - Output within 1 %
     - ready
     - Margin
     - Overshoot
     - Supply current in power-down
   * - tt
     - 0
     - 13.9 us
     - 63.5 us
     - 49.6 us
     - 1.00 %
     - 0.20 uA
   * - tt
     - 5 mA
     - 15.8 us
     - 63.5 us
     - 47.7 us
     - 0 %
     - 0.19 uA
   * - ss_cold
     - 0
     - 22.9 us
     - 63.5 us
     - 40.6 us
     - 0.16 %
     - 0.14 uA
   * - ss_cold
     - 5 mA
     - 21.6 us
     - 63.5 us
     - 42.0 us
     - 0 %
     - 0.13 uA
   * - ff_hot
     - 0
     - 14.4 us
     - 63.5 us
     - 49.1 us
     - 2.81 %
     - 0.66 uA
   * - ff_hot
     - 5 mA
     - 10.7 us
     - 63.5 us
     - 52.8 us
     - 0 %
     - 0.67 uA

The count of 64 cycles covers the slowest wake-up, 22.9 us at ss_cold with
no load, with 40.6 us of margin; the wake-up includes the cascode bias
vbx, which is held at vss in power-down and settles within it. Note that the
supply current in power-down is measured with the load resistor already at
0 V, so it is the regulator's own leakage.

A second wake-up bench powers the settled regulator down for 1 ms and wakes
it again. In the same run the second wake-up overshoots by 2.85 % at most
(ff_hot, no load), ready follows by 44.3 us at least (ss_cold, no load), and
copies of the slew assist's output devices show at most 0.48 nA of push into
the clamped amplifier output in power-down and 4.6 nA on the wake-up
(ff_hot, 5 mA), against the milliamps that it delivers on a load step.

6. Output trim
==============

The divider carries eight equal res_high_po segments between its two equal
units, and a transmission gate connects fb to one of the lower eight of the
nine nodes. Code 100 selects the midpoint, so it gives exactly the untrimmed
ratio of one half. It is the controller's reset value, and the accuracy row is
taken there. Each code moves the output by about 1 %, from +4.2 % at code 000
to -2.9 % at code 111.

The outputs at each code are listed below, at 1 mA, from ``signoff sim
signoff/celer_rail.toml trim --corner tt`` (extracted core).

.. list-table::
   :header-rows: 1

   * - Code
     - Output
   * - 000
     - 1.4583 V
   * - 001
     - 1.4433 V
   * - 010
     - 1.4285 V
   * - 011
     - 1.4141 V
   * - 100
     - 1.4000 V
   * - 101
     - 1.3861 V
   * - 110
     - 1.3725 V
   * - 111
     - 1.3592 V

The steps lie between 0.95 and 1.07 % at tt and between 0.94 % (ff_hot) and
1.09 % (ss_cold) over the three corners, so the trim is monotonic at every
corner (project rows ``trim_step_min`` and ``trim_step_max`` in the
clean-clone run of Section 4, extracted core).

7. Controller
=============

celer_ctrl holds 12 flip-flops: the two-flop wake-up synchroniser, a six-bit
wake-up count, ``ready`` and the three-bit trim register. Its self-checking
testbench compares every output with an independent model after each
stimulus, over power-up reset with the clock stopped and running, late and
dropping vref_ok, enable pulses of 100 ns, 3 ns and 1 ns during a count,
enable pulses with the clock stopped low and high, trim loads of every code
and 400 random steps. At READY_COUNT 64 it made 228,760 checks with no
mismatch and no unknown output after reset (``make logic``, RTL in Icarus).

The controller goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd
with the clock constrained at 10 MHz, ten times its nominal rate, and a 5 %
derate, timed at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners. The figures below come from the clean-clone sign-off run of
Section 4 (routed, with the flow's own parasitics), as the worst over both
corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack
     - 57.59 ns
   * - Worst hold slack
     - 0.156 ns
   * - Routing, DRC and antenna violations
     - 0

8. Model
========

The Python model solves the regulator's small-signal equations at the output,
the amplifier output and the pass gate, with parameters taken from block
simulations at the same corner and load, including the cascoded diode (Ma's
gds at x, Mc, and vbx's filtered coupling). At tt, 100 uA and 100 pF its
rejection at 100 kHz differs from the transistors' with the core extracted
by 0.51 dB (``model_agreement`` in the clean-clone run of Section 4). The
model's records (rejection against frequency and load, loop gain over load
and capacitance, output noise) are in the Celer-Rail model document. At
0 pF the model's loop was last compared before the cascoded diode (46
degrees at 7.2 MHz against the bench's 64 degrees at 9.1 MHz), so margins at
small load capacitors are taken from the transistors only.

9. Curves
=========

The curves below are drawn by ``make plots`` from single-bench runs at tt with
the core extracted, and from the model's records. They were last drawn on an
earlier circuit, before the start-up hold node and Cc at 3.7 pF, and were not
drawn again for the tables above.

.. image:: images/psrr.png

.. image:: images/loop_gain.png

.. image:: images/load_step.png

.. image:: images/start_and_wake.png

10. Layout
==========

The core (amplifier, gain stage and Cc) is drawn by a script with the input
pair and the top-source pair in one common centroid with dummies. The cascode
Mc stands beside Ma's five units in an nwell of its own, tied to node x. The
shift and filter strings of its bias are one serpentine of poly resistors on
top of the stack, beside the filter capacitor. The remaining small devices of
the gain stage, and the slew assist with its coupling capacitors in a region of
its own, are drawn in a column right of the stack. Every size is read from the
netlists, so a change of size or device count in these blocks needs no edit of
the script. The core is clean in Magic and KLayout DRC, matches its schematic
in netgen and is extracted for capacitance only. It covers 77,959 um2
(0.078 mm2, ``signoff run signoff/celer_core.toml`` in the clean-clone run),
against the plan's budget of 0.04 mm2, which no row of the specification
holds; the filter, damping and Cc capacitors and the side column take most
of it. The controller is placed and routed by the stock flow.

.. image:: images/celer_core_layout.png

.. image:: images/celer_ctrl_layout.png

11. Notes
=========

The output moves with mismatch far more at no load than at 1 mA, because the
no-load tail current of 0.24 uA makes a small gm1. In the clean-clone run 63
of the 90 samples over the three corners exceeded 3 % at some load, with
36.5 % at worst (tt, no load), while at 1 mA every sample holds the
accuracy row's 3 % (1.91 % at worst, ss_cold). The no-load row stands in
the pending list. The trim cannot correct it, since the error changes with
load.

A late reference was simulated once, outside the sign-off, in a scratch copy
of the wake-up bench, on the circuit before the cascoded diode: the supply
ramps over 10 us with enable already high, vref rises at 30 us and vref_ok at
35 us. Until vref_ok the output stays below 1 mV at tt and ss_cold and below
9 mV at ff_hot, with no load, and it then wakes to 1.402, 1.401 and 1.405 V
(tt, ss_cold, ff_hot) with ``ready`` high by 119 us (extracted core). The
logic bench checks that ``pd`` stays high until vref_ok.

The amplifier's DC gain from vref to ``ea`` is 51.5 dB at ss_cold against
the 66 dB that the design review asks for, and the DC rejection rows are met
without it.
