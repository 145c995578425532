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

.options klu

.control
set num_threads=1
set worst = 0
set worst_1m = 0

* Seven points a load: the two outermost of a 15 mV grid at each end of
* 1.6525 to 1.9525 V and three between them, swept up and then back, so each
* sweep starts 15 mV from where the last one ended. The pin sits 2.5 mV below the
* source at 5 mA, so the points inside 1.65 to 1.95 V reach both ends at
* 5 mA and stop 12.5 mV short of 1.95 V at no load. Every point restarts
* from gmin stepping on the extracted core (design notes, note 1.13), and the
* error lies at an end of the range: in full 21-point sweeps at tt, ss_cold,
* ff_hot and two mismatch samples, at every load, the largest error stood at
* an end point and the output moved by 4.4 mV at most over the range
* (design notes, note 1.27).
foreach current 0 1m 5m
  alter vset dc = $current
  set top = 0
  foreach sweep 1 2
    if $sweep eq 1
      dc vsup 1.6525 1.9525 0.075
    else
      dc vsup 1.9375 1.6675 -0.27
    end
    let inside = (v(vin) ge 1.65) and (v(vin) le 1.95)
    let error = abs(v(vout) - 1.4) / 1.4 * 100 * inside
    let part = vecmax(error)
    if part > $top
      set top = "$&part"
    end
  end
  if $top > $worst
    set worst = "$top"
  end
  if $current eq 1m
    set worst_1m = "$top"
  end
end

echo "vout_error_pct = $worst"
echo "vout_1ma_error_pct = $worst_1m"
.endc
.end
