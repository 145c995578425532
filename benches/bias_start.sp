* Celer-Rail bias start-up: celer_bias alone, slow ramp or live supply
* ============================================================================
* bias_start.sp    bias start-up on a slow ramp or a live supply
* ============================================================================

* ramp = 0 starts with the supply already at its final value
.param vstart = {ramp > 0 ? 0 : vdd}
.param tramp  = {max(ramp, 1u)}
.csparam tstop = {tramp + 60u}

vsup sup 0 pwl(0 {vstart} {tramp} {vdd})
rsup sup vin 0.5

xbias vin 0 nb pb pc nc 0 vin celer_bias

* ----------------------------------------------------------------------------
* Next-stage loads
* ----------------------------------------------------------------------------

* Gate areas of celer_ea at 8.2 fF/um2, the full oxide capacitance, with the
* 2 fF wire loads of celer_rail. The pc gate load returns to vin, the pfet
* sources, so that a ramp carries it up with the supply as in the regulator.
* No core device uses pb, so only its wire load remains.
cnb nb 0   428f  $ thirteen nb units, 52 um2
cpb pb vin 2f    $ wire only
cpc pc vin 81f   $ two folded cascodes and the tracking cascode, 9.6 um2
cnc nc 0   68f   $ two mirror cascodes, 8 um2

* ----------------------------------------------------------------------------
* Zero-current state
* ----------------------------------------------------------------------------

* Held only during the operating point, then released at t = 0. On the ramp
* both nodes start at vss with the supply.
.ic v(nb)=0 v(pb)={vstart}

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n $&tstop 0 100n
* the drop across the beta multiplier resistor is proportional to its current
let bias = v(xbias.degen)
wrdata tran.dat v(sup) bias
.endc
.end
