* ============================================================================
* celer_drive.spice    Switch drivers for power-down and trim, from vin
* ============================================================================

* ----------------------------------------------------------------------------
* One driver: true and complement outputs
* ----------------------------------------------------------------------------

.subckt celer_driver vin vss in out outb
XMN1  outb  in    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMP1  outb  in    vin  vin  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMN2  out   outb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMP2  out   outb  vin  vin  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.24  as=0.24  pd=2.26  ps=2.26
.ends celer_driver

* ----------------------------------------------------------------------------
* Power-down and the eight tap selects
* ----------------------------------------------------------------------------

.subckt celer_drive vin vss pd_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ pd pdb s0 s1 s2 s3 s4 s5 s6 s7 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
xpd  vin vss pd_in pd pdb celer_driver
xs0  vin vss tap0  s0 sb0 celer_driver
xs1  vin vss tap1  s1 sb1 celer_driver
xs2  vin vss tap2  s2 sb2 celer_driver
xs3  vin vss tap3  s3 sb3 celer_driver
xs4  vin vss tap4  s4 sb4 celer_driver
xs5  vin vss tap5  s5 sb5 celer_driver
xs6  vin vss tap6  s6 sb6 celer_driver
xs7  vin vss tap7  s7 sb7 celer_driver
.ends celer_drive
