* Celer-Rail dropout at 5 mA
.include circuits/celer_rail.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vrs  refs 0 0.7
rref refs vref 1k
cref vref 0 2p

x1 vin vout vref 0 celer_rail
* a 5 mA sink that needs headroom: it fades out below about 0.3 V
bload vout 0 i = 5m * tanh(v(vout) / 0.1)
cload vout 0 100p

.control
set num_threads=1
alter vsup dc = 1.8025
op
let reference = v(vout)
let threshold = 0.99 * reference
dc vsup 1.8025 1.5 -0.0025
meas dc vin_drop find v(vin) when v(vout) = threshold fall = 1
let dropout = (vin_drop - threshold) * 1000
echo "vout_18_v = $&reference"
echo "dropout_mv = $&dropout"
.endc
.end
