* Celer-Rail start-up: 10 us input ramp, resistive load, 100 pF
.include circuits/celer_rail.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 0.5
vrs  refs 0 0.7
rref refs vref 1k
cref vref 0 2p

x1 vin vout vref 0 0 0 0 0 0 vin 0 0 0 celer_rail
* 1.4 V / iload; a no-load run keeps only the divider
rload vout 0 {1.4 / max(iload, 1n)}
cload vout 0 100p

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 60u 0 20n uic
* the drop across the beta multiplier resistor is proportional to its current
let bias = v(x1.xrail.xbias.degen)
wrdata tran.dat v(vout) bias
.endc
.end
