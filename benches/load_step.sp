* Celer-Rail load step: 100 uA to 5 mA and back, 1 us edges, 100 pF
.include circuits/celer_rail.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vrs  refs 0 0.7
rref refs vref 1k
cref vref 0 2p

x1 vin vout vref 0 0 0 0 0 0 vin 0 0 0 celer_rail
* edges at 2 us and 43 us, as tools/measure/transient.py expects; each level
* lasts 40 us, so the cascode bias vbx settles before the next edge
iload vout 0 pwl(0 100u 2u 100u 3u 5m 43u 5m 44u 100u 84u 100u)
cload vout 0 100p

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout
tran 5n 84u 0 5n
wrdata tran.dat v(vout)
.endc
.end
