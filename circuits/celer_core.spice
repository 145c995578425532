* ============================================================================
* celer_core.spice: error amplifier, gain stage and Cc
* ============================================================================

.include celer_ea.spice
.include celer_gain.spice

.subckt celer_core vin vss vref fb vout gate nb pb pc nc

* amplifier, reference on the inverting-loop side
xea vin vss vref fb ea nodea nb pb pc nc celer_ea

* gain stage
xgain vin vss ea gate celer_gain

* Cc on the folded node of the reference side; top plate on nodea keeps the
* bottom-plate parasitic on the low-impedance output
xcc nodea vout sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* wire loads
cw_ea    ea    vss 3f
cw_nodea nodea vss 2f
cw_plate vout  vss 25f

.ends celer_core
