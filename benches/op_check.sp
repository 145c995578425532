* Celer-Rail operating point: DC solution against a start from a dead supply
* ============================================================================
* op_check.sp    DC operating point against a dead-supply start
* ============================================================================
.include circuits/celer_rail.spice

* supply through 0.5 ohm, at full input for op and ramped from 0 V for tran
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup sup vin 0.5
vrs  refs 0 0.7
rref refs vref 1k
cref vref 0 2p

x1 vin vout vref 0 0 0 0 0 0 vin 0 0 0 celer_rail
* load of 1.4 V / iload, 1.4 Gohm at no load
rload vout 0 {1.4 / max(iload, 1n)}
cload vout 0 100p

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DC solution
* A zero optran step turns off the transient fallback, so a DC solution that
* fails aborts the op and leaves its vectors missing, instead of handing on
* the end of a 10 us transient as the operating point.
optran 1 1 1 0 10u 0
op
wrdata op.dat v(vout) v(x1.gate)

* start from a dead supply
tran 10n 120u 0 100n uic
wrdata tran.dat v(vout) v(x1.gate)
.endc
.end
