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

* Cc, 4 pF on the folded node of the reference side
* 0.5*gm1/Cc is 0.65 MHz at tt (gm1 33 uS) and 0.76 MHz at ff_hot. At
* ff_hot and no load the gate pole is 13.5 MHz (18 times that), but the
* output-stage pole gm2*Cc/(C1*100 pF) is only 0.37 MHz, and the Cc loop at
* 0 pF crosses near the gate pole, so the no-load points keep the least
* phase margin.
* The top plate is on nodea, so the bottom-plate parasitic loads the
* low-impedance output instead.
xcc nodea vout sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* wire loads
cw_ea    ea    vss 3f
cw_nodea nodea vss 2f
cw_plate vout  vss 80f

.ends celer_core
