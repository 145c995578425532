* Celer-Rail stability: double injection in the gate wire
.include circuits/celer_rail.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vrs  refs 0 0.7
rref refs vref 1k
cref vref 0 2p

* the regulator with its gate wire opened between core and pass device
x1 vin vout vref 0 gcore gpass 0 0 0 0 0 vin 0 0 0 celer_rail_open
iload vout 0 {iload}
cload vout 0 {cload}

* probe: series voltage and shunt current injection at the pass end
vinj gpass gcore dc 0 ac 0
iinj 0 gpass dc 0 ac 0

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 10 2g
let tv = -v(gcore)/v(gpass)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 2g
let ti = i(vinj)/(1 - i(vinj))
let tv = ac1.tv
wrdata loop.dat tv ti
.endc
.end
