* Celer-Rail dropout at 5 mA
.include circuits/celer_rail.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vrs  refs 0 0.7
rref refs vref 1k
cref vref 0 2p

x1 vin vout vref 0 0 0 0 0 0 vin 0 0 0 celer_rail
* a 5 mA sink that needs headroom: it fades out below about 0.3 V
bload vout 0 i = 5m * tanh(v(vout) / 0.1)
cload vout 0 100p

.options klu

.control
set num_threads=1
op

* The sink fades out below about 0.3 V, so the sweep may run past 1.5 V
* to reach the 1 % point wherever it lies.
dc vsup 1.81 1.4 -0.0025
meas dc vout_18 find v(vout) when v(vin) = 1.8
let threshold = 0.99 * vout_18
set vth = "$&threshold"

* dropout is vin - vout where vout has fallen 1 % below its value at 1.8 V
meas dc vin_drop find v(vin) when v(vout) = $vth fall = 1
let dropout = (vin_drop - $vth) * 1000
echo "dropout_mv = $&dropout"
.endc
.end
