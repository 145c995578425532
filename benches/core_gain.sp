* ============================================================================
* core_gain.sp    DC gain of the core from vref to ea and gate
* ============================================================================

* The core is biased by celer_bias and drives the pass device, which carries
* 100 uA into 100 pF. The regulator loop through the divider is closed at DC
* by 1 GH and opened above a few uHz by 1 F on fb, so the operating point is
* the regulator's own and the AC figures are open-loop.
.include circuits/celer_bias.spice
.include circuits/celer_pass.spice
.include circuits/celer_divider.spice

vsup vin 0 {vdd}
vref vref 0 0.7 ac 1

xbias vin 0 nb pb pc nc 0 vin celer_bias
xdut  vin 0 vref fb vout gate track nb pc nc ea 0 vin celer_core
xpass vin gate vout track celer_pass
xdiv  vout fbdc 0 vin 0 0 0 0 vin 0 0 0 vin vin vin vin 0 vin vin vin celer_divider
iload vout 0 100u
cload vout 0 100p

* DC loop closed, AC loop open
lfb fbdc fb 1g
cfb fb 0 1

.options klu

.control
set num_threads=1
op
ac dec 5 0.1 10
let gain = db(v(gate) / v(vref))
let gain_ea = db(v(ea) / v(vref))
meas ac gain_db find gain at=0.1
meas ac ea_gain_db find gain_ea at=0.1
.endc
.end
