* ------------------------------------------------------------------------------
* celer_gain.spice : gain stage, M13 and pass-gate diode Ma
* ------------------------------------------------------------------------------

.subckt celer_gain vin vss in gate

* Pull-down
* L 0.5 without degeneration holds gm2 near 30 mS at 5 mA while in stays below
* 1.0 V at ss_cold. A longer device or a source resistor pushes in past the
* amplifier's swing, and the gate area (12.5 um2) sets C1 near 85 fF.
* gm/ID 6.2 at 29 uA/um, L 0.5, table ss_cold (5 mA); gm/ID 20 at 0.07 uA/um, table ff_hot (no load)
XM13  gate  in    vss  vss  sky130_fd_pr__nfet_01v8  l=0.5   w=25   nf=5   ad=4.35  as=4.35   pd=31.74   ps=31.74

* Diode, one unit of the pass device
* gm/ID 15 at 0.0125 uA/um, L 0.18, table tt (no load); gm/ID 10.8 at 5.8 uA/um, table ss_cold (5 mA)
XMA   gate  gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54

.ends celer_gain
