* ============================================================================
* celer_bias.spice    Beta multiplier bias with start-up
* ============================================================================

.subckt celer_bias vin vss nb pb pc nc

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* The nfet pair runs in weak inversion, so the core current is about
* n*Ut*ln(4)/R1 (0.5 uA at tt) and the amplifier gm tracks 1/R1.
XMP1  nb    pb    vin   vin sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet unit, gm/ID 9.7 at L 2, table tt
XMP2  pb    pb    vin   vin sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet unit, gm/ID 9.7 at L 2, table tt
XMN1  nb    nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet unit, gm/ID 19.9 at L 2, table tt
XMN21 pb    nb    degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, gm/ID 22.2 at L 2, table tt
XMN22 pb    nb    degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN23 pb    nb    degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN24 pb    nb    degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degeneration, 100 kOhm
XR10 degen r1_1 vss sky130_fd_pr__res_high_po w=0.35 l=52
XR11 r1_1  vss  vss sky130_fd_pr__res_high_po w=0.35 l=52

* ----------------------------------------------------------------------------
* Cascode gate voltages
* ----------------------------------------------------------------------------

* pc is the drop of five R1 segments at the core current. It is PTAT and
* referred to vss (0.21 V at ss_cold, 0.32 V at ff_hot), which keeps the
* top sources saturated at 1.65 V and the cascode sources off the input ripple.
* nc sits one replica VGS above pc.
XMP3  nc    pb    vin   vin sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet unit, gm/ID 9.7 at L 2, table tt
XMN3  nc    nc    pc    vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror cascode at 1/6 density, gm/ID 22.4 at L 1, table tt
XR20 pc    r2_1 vss sky130_fd_pr__res_high_po w=0.35 l=52
XR21 r2_1  r2_2 vss sky130_fd_pr__res_high_po w=0.35 l=52
XR22 r2_2  r2_3 vss sky130_fd_pr__res_high_po w=0.35 l=52
XR23 r2_3  r2_4 vss sky130_fd_pr__res_high_po w=0.35 l=52
XR24 r2_4  r2_5 vss sky130_fd_pr__res_high_po w=0.35 l=52
XR25 r2_5  r2_6 vss sky130_fd_pr__res_high_po w=0.35 l=52
XR26 r2_6  r2_7 vss sky130_fd_pr__res_high_po w=0.35 l=52
XR27 r2_7  r2_8 vss sky130_fd_pr__res_high_po w=0.35 l=52
XR28 r2_8  r2_9 vss sky130_fd_pr__res_high_po w=0.35 l=52
XR29 r2_9  vss  vss sky130_fd_pr__res_high_po w=0.35 l=52

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The input ramp couples start high through C1, so MS1 pulls pb low until nb
* comes up and MS2 discharges start. Once biased, start sits at vss and the
* branch draws only leakage.
XC1 vin start sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                               $ 0.2 pF, 36 nA on a 10 us ramp
XMS1  pb    start vss   vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick only, size not critical
XMS2  start nb    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks well above the ramp current

* wire loads
Cw1 degen vss 2f
Cw2 start vss 2f

.ends celer_bias
