* ============================================================================
* celer_core.spice    Error amplifier, gain stage and Cc
* ============================================================================

.include celer_ea.spice
.include celer_gain.spice
.include celer_boost.spice

.subckt celer_core vin vss vref fb vout gate track nb pc nc ea pd pdb

* amplifier, reference on the inverting-loop side
xea vin vss vref fb ea nodea nb pc nc track celer_ea

* gain stage
xgain vin vss ea gate nb pd pdb celer_gain

* slew assist on the amplifier output
xboost vin vss vref fb vout ea nb pdb celer_boost

* Cc, 3.5 pF on the folded node of the reference side
* The Cc loop crosses near A2*gm_c/C1 whatever Cc is, but its flat gain
* (Cc/C1)*A2 sets how far the 3 to 30 pF output pole pulls that crossing.
* 3.5 pF holds 50 degrees there, and 0.5*gm1/Cc stays below the output-stage
* pole gm2*Cc/(C1*C_L) at 100 pF.
* The top plate is on nodea, so the bottom-plate parasitic loads the
* low-impedance output instead.
xcc nodea vout sky130_fd_pr__cap_mim_m3_1 w=42 l=42

.ends celer_core
