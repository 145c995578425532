* ============================================================================
* celer_rail.spice: Celer-Rail regulator, top level
* ============================================================================

* celer_rail_open is the regulator with the gate wire's two ends brought out
* (gcore at the core, gpass at the pass device); celer_rail joins them. The
* stability bench injects between the two ends of this very netlist.
.subckt celer_rail_open vin vout vref vss gcore gpass
xbias vin vss nb pb pc nc celer_bias
xcore vin vss vref fb vout gcore track nb pc nc celer_core
xpass vin gpass vout track celer_pass
xdiv  vout fb vss celer_divider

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
.ends celer_rail_open

.subckt celer_rail vin vout vref vss
xrail vin vout vref vss gate gate celer_rail_open
.ends celer_rail
