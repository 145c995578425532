* ============================================================================
* celer_bias.spice    Beta multiplier bias with start-up
* ============================================================================

.subckt celer_bias vin vss nb pb pc nc pd pdb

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

* A long pfet stack pulls start up whenever nb is at vss, so MS1 pulls pb low
* and the core leaves its zero-current state at any ramp rate, or with the
* supply already up. Once biased, MS2 holds start near vss and the stack's
* 0.13 uA (tt) is all the branch draws. Power-down holds the branch off by
* clamping start to vss.

* Each stack device has its own nwell, with its bulk at its source. On a shared
* nwell at vin the inner nodes swing up to 4 V below vss during a 10 us ramp in
* the kit's models, and body effect slows the stack.
XMS1  pb    start vss   vss sky130_fd_pr__nfet_01v8 w=1    l=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pb far below its bias, size not critical
XMS2  start nb    vss   vss sky130_fd_pr__nfet_01v8 w=2    l=1  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice MN1's W/L, sinks several times the stack current
XMS3  up1   vss   vin   vin sky130_fd_pr__pfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ six in series, 0.08 to 0.19 uA over the corners
XMS4  up2   vss   up1   up1 sky130_fd_pr__pfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ w 0.42 at l 20 stops the ss model with an error
XMS5  up3   vss   up2   up2 sky130_fd_pr__pfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMS6  up4   vss   up3   up3 sky130_fd_pr__pfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMS7  up5   vss   up4   up4 sky130_fd_pr__pfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMS8  start vss   up5   up5 sky130_fd_pr__pfet_01v8 w=0.55 l=20 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------

* Every bias gate goes to the rail that turns its devices off, pc included,
* because pc is referred to vss. Clamping start holds the start-up branch off,
* so only the stack's 0.13 uA flows into the clamp.
XMXN  nb    pd    vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXC  nc    pd    vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXR  pc    pd    vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXS  start pd    vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXP  pb    pdb   vin   vin sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, the inner stack nodes with the nwell they bias
Cw1 degen vss 2f
Cw2 start vss 2f
Cw3 up1   vss 8f
Cw4 up2   vss 8f
Cw5 up3   vss 8f
Cw6 up4   vss 8f
Cw7 up5   vss 8f

.ends celer_bias
