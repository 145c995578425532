* ------------------------------------------------------------------------------
* celer_divider.spice : feedback divider with its 3-bit trim string
* ------------------------------------------------------------------------------

.subckt celer_divider vout fb vss vin s0 s1 s2 s3 s4 s5 s6 s7
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7

* Upper unit
* 45.5 kOhm a unit at tt, so 15 uA at 1.4 V (13 to 14 uA at ss, 17 uA at ff_hot)
XRU1  vout    upper1  vss  sky130_fd_pr__res_high_po  w=0.69  l=23.6
XRU2  upper1  upper2  vss  sky130_fd_pr__res_high_po  w=0.69  l=23.6
XRU3  upper2  upper3  vss  sky130_fd_pr__res_high_po  w=0.69  l=23.6
XRU4  upper3  t8      vss  sky130_fd_pr__res_high_po  w=0.69  l=23.6

* Trim string, eight equal segments between the units
* About 470 Ohm each, 1 % of the output a step. Tap 4 is the midpoint of
* the whole divider, so code 100 gives exactly the untrimmed ratio of 1/2.
* W 2.85 keeps the contact share small at this length.
XRT8  t8      t7      vss  sky130_fd_pr__res_high_po  w=2.85  l=3
XRT7  t7      t6      vss  sky130_fd_pr__res_high_po  w=2.85  l=3
XRT6  t6      t5      vss  sky130_fd_pr__res_high_po  w=2.85  l=3
XRT5  t5      t4      vss  sky130_fd_pr__res_high_po  w=2.85  l=3
XRT4  t4      t3      vss  sky130_fd_pr__res_high_po  w=2.85  l=3
XRT3  t3      t2      vss  sky130_fd_pr__res_high_po  w=2.85  l=3
XRT2  t2      t1      vss  sky130_fd_pr__res_high_po  w=2.85  l=3
XRT1  t1      t0      vss  sky130_fd_pr__res_high_po  w=2.85  l=3

* Lower unit
XRL1  t0      lower1  vss  sky130_fd_pr__res_high_po  w=0.69  l=23.6
XRL2  lower1  lower2  vss  sky130_fd_pr__res_high_po  w=0.69  l=23.6
XRL3  lower2  lower3  vss  sky130_fd_pr__res_high_po  w=0.69  l=23.6
XRL4  lower3  vss     vss  sky130_fd_pr__res_high_po  w=0.69  l=23.6

* Tap selector, lower eight of nine nodes
* fb only drives the amplifier's gate, so the switch resistance carries no
* DC current and adds no error.
XMN0  fb  s0   t0  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMP0  fb  sb0  t0  vin  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMN1  fb  s1   t1  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMP1  fb  sb1  t1  vin  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMN2  fb  s2   t2  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMP2  fb  sb2  t2  vin  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMN3  fb  s3   t3  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMP3  fb  sb3  t3  vin  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMN4  fb  s4   t4  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMP4  fb  sb4  t4  vin  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMN5  fb  s5   t5  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMP5  fb  sb5  t5  vin  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMN6  fb  s6   t6  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMP6  fb  sb6  t6  vin  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMN7  fb  s7   t7  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMP7  fb  sb7  t7  vin  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1  ad=0.24  as=0.24  pd=2.26  ps=2.26

* Wire loads
Cwire_upper1  upper1  vss  1f
Cwire_upper2  upper2  vss  1f
Cwire_upper3  upper3  vss  1f
Cwire_lower1  lower1  vss  1f
Cwire_lower2  lower2  vss  1f
Cwire_lower3  lower3  vss  1f
Cwire_t0      t0      vss  1f
Cwire_t1      t1      vss  1f
Cwire_t2      t2      vss  1f
Cwire_t3      t3      vss  1f
Cwire_t4      t4      vss  1f
Cwire_t5      t5      vss  1f
Cwire_t6      t6      vss  1f
Cwire_t7      t7      vss  1f
Cwire_t8      t8      vss  1f

.ends celer_divider
