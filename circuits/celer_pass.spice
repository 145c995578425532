* ------------------------------------------------------------------------------
* celer_pass.spice : pass device MP, ten units of Ma's finger group
* ------------------------------------------------------------------------------

.subckt celer_pass vin gate vout

* Pass device
* Each unit repeats one of Ma's five units exactly, so MP carries twice the
* diode current (N = 2).
* L 0.18 keeps gm/gds above 10 at 5 mA with 250 mV across MP, where L 0.15
* gives 7.8. The width is set by that figure at ss and 85 C, not by dropout.
* gm/gds 11.2 at gm/ID 9.0, 4.2 uA/um, VDS 0.25, L 0.18, table ss_hot (5 mA)
XMP1   vout  gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54
XMP2   vout  gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54
XMP3   vout  gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54
XMP4   vout  gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54
XMP5   vout  gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54
XMP6   vout  gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54
XMP7   vout  gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54
XMP8   vout  gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54
XMP9   vout  gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54
XMP10  vout  gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54

.ends celer_pass
