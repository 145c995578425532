* Celer-Rail model: gain stage, pass gate against amplifier output
.include "$header"
.include "$netlist"

vvin  vin  0 {vdd}
vref  vref 0 $vref
vfb   fb   0 $vref
vout  vout 0 $vout
vea   ea   0 0.8
itrk  vin  track $track_current

* ---------------------------------------------------------------------------
* Blocks under test
* ---------------------------------------------------------------------------
xbias vin 0 nb pb pc nc 0 vin celer_bias
xcore vin 0 vref fb vout gate track nb pc nc ea 0 vin celer_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vea $sweep_start $sweep_stop $sweep_step
let gate_voltage = v(gate)
let ea_current = i(vea)
wrdata core_dc.dat gate_voltage ea_current
.endc
.end
