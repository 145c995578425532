* Celer-Rail model: regulator rejection and output noise, transistor level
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
wrdata rail.dat gain
noise v(vout) vsup dec 10 10 10meg 0
setplot noise1
wrdata rail_noise.dat onoise_spectrum
.endc
.end
