* Celer-Rail quiescent current at no load
.include circuits/celer_rail.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 0.5
vrs  refs 0 0.7
rref refs vref 1k
cref vref 0 2p

x1 vin vout vref 0 0 0 0 0 0 vin 0 0 0 celer_rail
cload vout 0 100p

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 50u 0 50n uic
let isup = -i(vsup)
wrdata tran.dat isup
.endc
.end
