* Celer-Rail model: amplifier, gain stage and Cc at one load
.include "$header"
.include "$netlist"

* every port held but the pass gate, which the gain stage sets; the gain
* stage's inner nodes x and vbx are read for gain.sp, which holds them
vvin  vin  0 {vdd}      ac 0
vref  vref 0 $vref
vfb   fb   0 $vref      ac 0
vout  vout 0 $vout      ac 0
vea   ea   0 $ea_voltage ac 0
itrk  vin  track $track_current ac 0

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
let gate_voltage = v(gate)
let ea_current = i(vea)
let supply_current = -i(vvin)
let track_voltage = v(track)
let nb_voltage = v(nb)
let pc_voltage = v(pc)
let x_voltage = v($x_node)
let vbx_voltage = v($vbx_node)
wrdata core_op.dat gate_voltage ea_current supply_current track_voltage nb_voltage pc_voltage x_voltage vbx_voltage

* feedback input
alter vfb acmag=1
ac dec 10 10 100meg
let ea_current = i(vea)
wrdata core_fb.dat ea_current

* output through Cc
alter vfb acmag=0
alter vout acmag=1
ac dec 10 10 100meg
let ea_current = i(vea)
let out_current = i(vout)
wrdata core_out.dat ea_current out_current

* amplifier output driven
alter vout acmag=0
alter vea acmag=1
ac dec 10 10 100meg
let ea_current = i(vea)
wrdata core_ea.dat ea_current

* supply
alter vea acmag=0
alter vvin acmag=1
ac dec 10 10 100meg
let ea_current = i(vea)
wrdata core_in.dat ea_current

* tracking current
alter vvin acmag=0
alter itrk acmag=1
ac dec 10 10 100meg
let ea_current = i(vea)
wrdata core_track.dat ea_current
.endc
.end
