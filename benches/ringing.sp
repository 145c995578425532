* Celer-Rail small load step at 0 pF: damping of both loops
.include circuits/celer_rail.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vrs  refs 0 0.7
rref refs vref 1k
cref vref 0 2p

x1 vin vout vref 0 0 0 0 0 0 vin 0 0 0 celer_rail
* 20 uA step in 2 ns at 1 us, as tools/measure/transient.py expects
iload vout 0 pwl(0 {iload} 1u {iload} 1.002u {iload + 20u})
cload vout 0 {cload}

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 4u 0 0.5n
wrdata tran.dat v(vout)
.endc
.end
