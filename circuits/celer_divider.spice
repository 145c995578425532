* ------------------------------------------------------------------------------
* celer_divider.spice : feedback divider, two equal res_high_po units
* ------------------------------------------------------------------------------

.subckt celer_divider vout fb vss

* Upper unit
* 46.7 kOhm a unit at tt, so 15 uA at 1.4 V (13 to 14 uA at ss, 17 uA at ff_hot)
XRU1  vout    upper1  vss  sky130_fd_pr__res_high_po  w=0.69  l=23.6
XRU2  upper1  upper2  vss  sky130_fd_pr__res_high_po  w=0.69  l=23.6
XRU3  upper2  upper3  vss  sky130_fd_pr__res_high_po  w=0.69  l=23.6
XRU4  upper3  fb      vss  sky130_fd_pr__res_high_po  w=0.69  l=23.6

* Lower unit
XRL1  fb      lower1  vss  sky130_fd_pr__res_high_po  w=0.69  l=23.6
XRL2  lower1  lower2  vss  sky130_fd_pr__res_high_po  w=0.69  l=23.6
XRL3  lower2  lower3  vss  sky130_fd_pr__res_high_po  w=0.69  l=23.6
XRL4  lower3  vss     vss  sky130_fd_pr__res_high_po  w=0.69  l=23.6

* Wire loads
Cwire_upper1  upper1  vss  1f
Cwire_upper2  upper2  vss  1f
Cwire_upper3  upper3  vss  1f
Cwire_lower1  lower1  vss  1f
Cwire_lower2  lower2  vss  1f
Cwire_lower3  lower3  vss  1f

.ends celer_divider
