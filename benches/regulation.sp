* Celer-Rail regulation: output error over input and load
.include circuits/celer_rail.spice

* supply through 0.5 ohm, reference through 1 kohm
vsup sup 0 {vdd}
rsup sup vin 0.5
vrs  refs 0 0.7
rref refs vref 1k
cref vref 0 2p

x1 vin vout vref 0 0 0 0 0 0 vin 0 0 0 celer_rail
* a sink that needs headroom: each DC sweep point restarts from gmin
* stepping, and an ideal sink lets it settle where vout sits far below vss
* with MP's drain junction in breakdown
vset iset 0 0
bload vout 0 i = v(iset) * tanh(v(vout) / 0.1)
cload vout 0 100p

.control
set num_threads=1
op
set worst = 0
set worst_1m = 0

* 21 points: the pin sits 2.5 mV below the source at 5 mA, so the points
* inside 1.65 to 1.95 V reach both ends at 5 mA and stop 12.5 mV short of
* 1.95 V at no load
foreach current 0 1m 5m
  alter vset dc = $current
  dc vsup 1.6525 1.9525 0.015
  let inside = (v(vin) ge 1.65) and (v(vin) le 1.95)
  let error = abs(v(vout) - 1.4) / 1.4 * 100 * inside
  let top = vecmax(error)
  if top > $worst
    set worst = "$&top"
  end
  if $current eq 1m
    set worst_1m = "$&top"
  end
end

echo "vout_error_pct = $worst"
echo "vout_1ma_error_pct = $worst_1m"
.endc
.end
