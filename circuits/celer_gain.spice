* ------------------------------------------------------------------------------
* celer_gain.spice : gain stage, M13 and pass-gate diode Ma
* ------------------------------------------------------------------------------

.subckt celer_gain vin vss in gate

* Pull-down
* The gate area (3300 um2) is the
* amplifier's output capacitance C1. It sets the Cc loop's crossing near
* A2*gm_c/C1, which must stay below the gate and output poles at 0 to 30 pF.
* W/L of 132 keeps in near 1.0 V with 3.4 to 4.1 mA at 5 mA load, which
* leaves MCB about 0.3 V at ss_cold.
* gm/ID 23.6 at 0.013 uA/um (no load), 4.4 at 5.2 uA/um (5 mA), L 4 (the
* longest grid length), VDS 0.6, table tt
XM13  gate  in    vss  vss  sky130_fd_pr__nfet_01v8  l=5  w=660  nf=132  ad=95.7  as=97.1  pd=698.3  ps=708.9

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
