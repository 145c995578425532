* Celer-Rail model: regulator rejection with the loop held, transistor level
.include "$header"
.include "$netlist"
.include "$root/circuits/celer_rail.spice"

vsup  sup  0 {vdd} ac 1
rsup  sup  vin 0.5
vrs   refs 0 0.7
rref  refs vref 1k
cref  vref 0 2p
iload vout 0 $iload
cload vout 0 $cload

* The amplifier output is held at its operating point by 1 F to vss, so the
* rejection is the pass device's and the gain stage's own: MP's gds against
* the gate's ripple, which the cascoded diode sets.
chold x1.xrail.ea 0 1

* ---------------------------------------------------------------------------
* Regulator, code 100 and powered up
* ---------------------------------------------------------------------------
x1 vin vout vref 0 0 0 0 0 0 vin 0 0 0 celer_rail

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 10 100meg
let gain = v(vout) / v(vin)
wrdata rail_held.dat gain
.endc
.end
