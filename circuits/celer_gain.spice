* ------------------------------------------------------------------------------
* celer_gain.spice : gain stage, M13 and pass-gate diode Ma
* ------------------------------------------------------------------------------

.subckt celer_gain vin vss in gate

* Pull-down
* The gate area (1320 um2, about 6 to 8 pF over the load range) is the
* amplifier's output capacitance C1. With Cc at 4 pF it holds the Cc loop
* at 0 pF inside the no-load gate pole. W/L of 82 lets in stay near 1.15 V
* with 3.4 mA at 5 mA load.
* gm/ID 22.9 at 0.026 uA/um (no load), 3.0 at 10 uA/um (5 mA), L 4, table tt
XM13  gate  in    vss  vss  sky130_fd_pr__nfet_01v8  l=4  w=330  nf=66  ad=48.3  as=49.8  pd=364.9  ps=376.0

* Diode, five units of the pass device's finger group
* N = 2 sets the no-load gate pole: I_div/N is 6.8 uA at ff_hot (8.7 uA at
* tt), for a gate pole of 13.5 MHz at ff_hot with 1.1 pF on the gate.
* gm/ID 15.2 at 0.0125 uA/um, L 0.18, table tt (no load)
XMA1  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54
XMA2  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54
XMA3  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54
XMA4  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54
XMA5  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54

.ends celer_gain
