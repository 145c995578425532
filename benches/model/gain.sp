* Celer-Rail model: gain stage at the core's operating point, gate, x and vbx held
.include "$header"
.include "$netlist"

* The amplifier's ports are held as in core.sp. The pass gate and the gain
* stage's inner nodes x (Ma's drain, Mc's source) and vbx (Mc's gate) are
* held at the voltages core.sp found for them, so the operating point is the
* core's own and each source's current is what the stage draws from its node.
vvin  vin   0 {vdd}         ac 0
vref  vref  0 $vref
vfb   fb    0 $vref
vout  vout  0 $vout
vea   ea    0 $ea_voltage   ac 0
itrk  vin   track $track_current
vgate gate  0 $gate_voltage ac 0
vx    $x_node   0 $x_voltage   ac 0
vbx   $vbx_node 0 $vbx_voltage ac 0

* ---------------------------------------------------------------------------
* Blocks under test
* ---------------------------------------------------------------------------
xbias vin 0 nb pb pc nc 0 vin celer_bias
xcore vin 0 vref fb vout gate track nb pc nc ea 0 vin celer_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let gate_current = i(vgate)
let x_current = i(vx)
let vbx_current = i(vbx)
wrdata gain_op.dat gate_current x_current vbx_current

* supply driven
alter vvin acmag=1
ac dec 10 10 100meg
let gate_current = i(vgate)
let x_current = i(vx)
let vbx_current = i(vbx)
wrdata gain_in.dat gate_current x_current vbx_current

* amplifier output driven
alter vvin acmag=0
alter vea acmag=1
ac dec 10 10 100meg
let gate_current = i(vgate)
let x_current = i(vx)
let vbx_current = i(vbx)
wrdata gain_ea.dat gate_current x_current vbx_current

* pass gate driven
alter vea acmag=0
alter vgate acmag=1
ac dec 10 10 100meg
let gate_current = i(vgate)
let x_current = i(vx)
let vbx_current = i(vbx)
wrdata gain_gate.dat gate_current x_current vbx_current

* x driven
alter vgate acmag=0
alter vx acmag=1
ac dec 10 10 100meg
let gate_current = i(vgate)
let x_current = i(vx)
let vbx_current = i(vbx)
wrdata gain_x.dat gate_current x_current vbx_current

* vbx driven
alter vx acmag=0
alter vbx acmag=1
ac dec 10 10 100meg
let gate_current = i(vgate)
let x_current = i(vx)
let vbx_current = i(vbx)
wrdata gain_vbx.dat gate_current x_current vbx_current
.endc
.end
