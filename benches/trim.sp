* Celer-Rail trim: output at each code, 1 mA
.include circuits/celer_rail.spice

* supply through 0.5 ohm, reference through 1 kohm
vsup sup 0 {vdd}
rsup sup vin 0.5
vrs  refs 0 0.7
rref refs vref 1k
cref vref 0 2p

* tap selects as the controller drives them, one high at a time
vt0 tap0 0 0
vt1 tap1 0 0
vt2 tap2 0 0
vt3 tap3 0 0
vt4 tap4 0 0
vt5 tap5 0 0
vt6 tap6 0 0
vt7 tap7 0 0

x1 vin vout vref 0 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 celer_rail
iload vout 0 1m
cload vout 0 100p

.csparam vtop = {vdd}

.options klu

.control
set num_threads=1
let code_v = vector(8)

* codes 000 to 111
foreach code 0 1 2 3 4 5 6 7
  alter vt{$code} dc = $&vtop
  op
  let code_v[$code] = v(vout)
  echo "trim_code{$code}_v = $&v(vout)"
  alter vt{$code} dc = 0
end

* steps in percent of the code 100 output; code 0 is the highest
let step = vector(7)
foreach code 0 1 2 3 4 5 6
  let step[$code] = (code_v[$code] - code_v[$code + 1]) / code_v[4] * 100
end
let step_min = vecmin(step)
let step_max = vecmax(step)
echo "trim_step_min_pct = $&step_min"
echo "trim_step_max_pct = $&step_max"
let error = abs(code_v[4] - 1.4) / 1.4 * 100
echo "trim_code4_error_pct = $&error"
.endc
.end
