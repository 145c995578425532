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

* Cc, 3.7 pF on the folded node of the reference side
* The Cc loop crosses near A2*gm_c/C1 whatever Cc is, but its flat gain
* (Cc/C1)*A2 sets how far the 3 to 30 pF output pole pulls that crossing.
* 0.5*gm1/Cc stays below the output-stage pole gm2*Cc/(C1*C_L) at 100 pF.
* With 100 pF the least margin lies between 100 and 200 uA at ff_hot, where
* 3.5 pF (W 42) held 49.7 deg; each 5 % of Cc gives about 0.8 deg there and
* takes about 1.3 deg from the 0 pF light-load points at ss and 1.95 V,
* which the gate damping's lead covers (extracted core). 3.7 pF cost 0.1 to
* 0.8 dB of rejection at 100 kHz over the corners.
* The top plate is on nodea, so the bottom-plate parasitic loads the
* low-impedance output instead.
xcc nodea vout sky130_fd_pr__cap_mim_m3_1 w=43 l=43  $ 3.7 pF

.ends celer_core
