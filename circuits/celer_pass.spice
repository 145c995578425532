* ============================================================================
* celer_pass.spice    Pass device MP and its tracking copy MT
* ============================================================================

.subckt celer_pass vin gate vout track

* ----------------------------------------------------------------------------
* Pass device
* ----------------------------------------------------------------------------

* Each unit repeats one of Ma's five units exactly, so MP carries twice the
* diode current (N = 2).
* L 0.18 keeps gm/gds above 10 at 5 mA with 250 mV across it, where L 0.15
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

* ----------------------------------------------------------------------------
* Tracking copy
* ----------------------------------------------------------------------------

* Three fingers of MP's 5 um finger at its L, so K = 80. Its gate is on this
* side of the gate wire, so the loop it closes crosses the stability bench's
* injection point like the other two.
XMT    track gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=15   nf=3   ad=2.9   as=2.9   pd=21.16  ps=21.16

.ends celer_pass
