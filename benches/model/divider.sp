* Celer-Rail model: divider ratio, resistance and noise at code 100
.include "$header"
.include "$netlist"

vvin  vin  0 {vdd}
vout  vout 0 1.4 ac 1

* code 100: tap 4 selected, selects driven from the rails
xdiv  vout fb 0 vin 0 0 0 0 vin 0 0 0 vin vin vin vin 0 vin vin vin celer_divider

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ratio = v(fb) / v(vout)
let resistance = -v(vout) / i(vout)
wrdata divider_op.dat ratio resistance
noise v(fb) vout dec 10 10 10meg 0
setplot noise1
wrdata divider_noise.dat onoise_spectrum
.endc
.end
