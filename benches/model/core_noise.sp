* Celer-Rail model: amplifier noise referred to its feedback input
.include "$header"
.include "$netlist"

vvin  vin  0 {vdd}
vref  vref 0 $vref
vfb   fb   0 $vref      ac 1
vout  vout 0 $vout
vea   hold 0 $ea_voltage
itrk  vin  track $track_current

* The inductor holds the amplifier output at its operating point at DC and
* leaves it free above a few hertz. Input-referred noise does not depend on
* this noiseless load.
lhold hold ea 1meg

* ---------------------------------------------------------------------------
* Blocks under test
* ---------------------------------------------------------------------------
xbias vin 0 nb pb pc nc 0 vin celer_bias
xcore vin 0 vref fb vout gate track nb pc nc ea 0 vin celer_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(ea) vfb dec 10 10 10meg 0
setplot noise1
wrdata core_noise.dat inoise_spectrum
.endc
.end
