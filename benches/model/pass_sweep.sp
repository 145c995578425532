* Celer-Rail model: MP and MT current against gate voltage
.include "$header"
.include "$netlist"

vvin   vin   0 {vdd}
vgate  gate  0 1.0
vout   vout  0 1.4
vtrack track 0 1.4

* the cascode in celer_ea holds MT's drain near vout, as vtrack does here
xpass  vin gate vout track celer_pass

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgate $sweep_start $sweep_stop 1m
let mp_current = i(vout)
let mt_current = i(vtrack)
wrdata pass_dc.dat mp_current mt_current
.endc
.end
