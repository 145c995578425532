* ============================================================================
* celer_rail.spice: Celer-Rail regulator, top level
* ============================================================================

* celer_rail_open is the regulator with the gate wire's two ends brought out
* (gcore at the core, gpass at the pass device); celer_rail joins them. The
* stability bench injects between the two ends of this very netlist.
* pd and tap0 to tap7 come from the controller at vin levels.
.subckt celer_rail_open vin vout vref vss gcore gpass pd_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
xdrive vin vss pd_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ pd pdb s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 celer_drive
xbias  vin vss nb pb pc nc pd pdb celer_bias
xcore  vin vss vref fb vout gcore track nb pc nc ea pd pdb celer_core
xpass  vin gpass vout track celer_pass
xdiv   vout fb vss vin s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 celer_divider
xclamp vin vss pd pdb ea gcore celer_clamp

* wire loads between blocks
cw_nb    nb    vss 2f
cw_pb    pb    vss 2f
cw_pc    pc    vss 2f
cw_nc    nc    vss 2f
cw_gcore gcore vss 5f
cw_gpass gpass vss 5f
cw_fb    fb    vss 3f
cw_vout  vout  vss 20f
cw_track track vss 5f
cw_ea    ea    vss 5f
cw_pd    pd    vss 5f
cw_pdb   pdb   vss 5f
.ends celer_rail_open

.subckt celer_rail vin vout vref vss pd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
xrail vin vout vref vss gate gate pd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 celer_rail_open
.ends celer_rail
