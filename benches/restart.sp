* Celer-Rail restart: the settled regulator loses its supply and gets it back
.include circuits/celer_rail.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

* Settled from the operating point until 5 us, down to 0 V in 1 us, off for
* {off}, then a 10 us ramp. The measure script reads the ramp's start from
* the sup column.
.csparam tstop = {62u + off}
vsup sup 0 pwl(0 {vdd} 5u {vdd} 6u 0 {6u + off} 0 {16u + off} {vdd})
rsup sup vin 0.5
vrs  refs 0 0.7
rref refs vref 1k
cref vref 0 2p

x1 vin vout vref 0 0 0 0 0 0 vin 0 0 0 celer_rail
* 1.4 V / iload; a no-load run keeps only the divider
rload vout 0 {1.4 / max(iload, 1n)}
cload vout 0 {cload}

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout sup
* 0.5 us steps at most while the supply is off
tran 20n $&tstop 0 0.5u
wrdata tran.dat v(vout) v(sup)
.endc
.end
