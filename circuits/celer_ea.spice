* ============================================================================
* celer_ea.spice    Folded-cascode error amplifier with load-tracking bias
* ============================================================================

.subckt celer_ea vin vss inp inn out nodea nb pc nc track

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------

* Half an nb unit alone at no load (0.24 uA at tt), so 0.5*gm1/Cc sits far
* below the no-load output-stage pole with 100 pF, which the larger C1 of the
* cascoded diode lowers. The feed adds three diode units
* of tracked current and stops at six nb units, a tail of 1.8 uA at 100 uA of
* load and 3.2 uA at 1 mA (tt). The tail units are repeated instances, not nf,
* because the kit threshold carries a width term in total w.
XMTB1  tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half an nb unit by L 4, 0.24 uA at tt

XMTF1  tail   tracked xtail vss  sky130_fd_pr__nfet_01v8   w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ six diode units over two, tail gain 3
XMTF2  tail   tracked xtail vss  sky130_fd_pr__nfet_01v8   w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTF3  tail   tracked xtail vss  sky130_fd_pr__nfet_01v8   w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTF4  tail   tracked xtail vss  sky130_fd_pr__nfet_01v8   w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTF5  tail   tracked xtail vss  sky130_fd_pr__nfet_01v8   w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTF6  tail   tracked xtail vss  sky130_fd_pr__nfet_01v8   w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMTL1  xtail  nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ limit, six nb units in series with the feed
XMTL2  xtail  nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL3  xtail  nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL4  xtail  nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL5  xtail  nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL6  xtail  nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Start-up tail
* ----------------------------------------------------------------------------

* The output ramps at I_tail/(Cc + C1 dv_ea/dv_out) while the pair is fully
* steered, which half a unit at no load makes 40 us at ss_cold. A side pair
* on the same inputs adds tail current only while fb stands well below vref,
* and its excess over three quarters of the side tail reaches the tail, times
* seven. The fb side is eight fingers against one, so the vref side passes
* three quarters only with fb n Ut ln 24 low (about 90 mV cold and 130 mV
* hot), and the extra current ends earliest where the ramp is fastest.
XMSA   sidea   inp    stail  vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=1   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ side pair, small against the main pair
XMSB   vin     inn    stail  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=1  nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9  $ eight fingers on fb against one on vref, one device so fb carries one wire

* The side tail and the threshold are one quarter-unit device, so the excess
* keeps its share at every corner. A whole-unit side tail against quarter
* units at L 4 left 21 nA a copy at ss_cold and 98 nA at ff_hot.
XMST1  stail   nb     vss    vss  sky130_fd_pr__nfet_01v8     w=1 l=4   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ side tail, four quarter units
XMST2  stail   nb     vss    vss  sky130_fd_pr__nfet_01v8     w=1 l=4   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMST3  stail   nb     vss    vss  sky130_fd_pr__nfet_01v8     w=1 l=4   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMST4  stail   nb     vss    vss  sky130_fd_pr__nfet_01v8     w=1 l=4   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD   sidea   sidea  vin    vin  sky130_fd_pr__pfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror
XMSC   excess  sidea  vin    vin  sky130_fd_pr__pfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSK1  excess  nb     vss    vss  sky130_fd_pr__nfet_01v8     w=1 l=4   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ threshold, three quarter units
XMSK2  excess  nb     vss    vss  sky130_fd_pr__nfet_01v8     w=1 l=4   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSK3  excess  nb     vss    vss  sky130_fd_pr__nfet_01v8     w=1 l=4   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSE   excess  excess vss    vss  sky130_fd_pr__nfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ excess diode
XMSM1  tail    excess vss    vss  sky130_fd_pr__nfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ seven copies into the tail
XMSM2  tail    excess vss    vss  sky130_fd_pr__nfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSM3  tail    excess vss    vss  sky130_fd_pr__nfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSM4  tail    excess vss    vss  sky130_fd_pr__nfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSM5  tail    excess vss    vss  sky130_fd_pr__nfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSM6  tail    excess vss    vss  sky130_fd_pr__nfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSM7  tail    excess vss    vss  sky130_fd_pr__nfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

* reference side (inp)
XMIA1  nodea  inp    tail  vss   sky130_fd_pr__nfet_01v8_lvt w=8 l=2   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gm/ID 22.8 at 0.09 uA/um, L 2, table tt, area for 1.4 mV pair sigma
XMIA2  nodea  inp    tail  vss   sky130_fd_pr__nfet_01v8_lvt w=8 l=2   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* feedback side (inn)
XMIB1  nodeb  inn    tail  vss   sky130_fd_pr__nfet_01v8_lvt w=8 l=2   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gm/ID 22.8 at 0.09 uA/um, L 2, table tt, area for 1.4 mV pair sigma
XMIB2  nodeb  inn    tail  vss   sky130_fd_pr__nfet_01v8_lvt w=8 l=2   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ----------------------------------------------------------------------------
* Top sources and their diode
* ----------------------------------------------------------------------------

* The diode carries four nb units of base current and the tracked feed, and
* the top sources mirror it three to one. The feed rises by exactly half the
* tail's rise in each top source, so the folded branches keep 5.8 uA (tt) at
* every load and no common rise reaches out through Cc.
XMPD1  ptop   ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ top-source unit, four in the diode
XMPD2  ptop   ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD3  ptop   ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD4  ptop   ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMDB1  ptop   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ base, four nb units
XMDB2  ptop   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDB3  ptop   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDB4  ptop   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMDF1  ptop   tracked xdiode vss  sky130_fd_pr__nfet_01v8  w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one diode unit over two, times three is half the tail gain
XMDL1  xdiode nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ limit, one nb unit, times three is half the tail's

* twelve units a side (6.0 uA at tt, no load); each unit has four times the
* bias unit's area, because their mismatch is referred to the input through I/gm1
XMPA1  nodea  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 12.4 at 0.15 uA/um, L 4, table tt
XMPA2  nodea  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA3  nodea  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA4  nodea  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA5  nodea  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA6  nodea  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA7  nodea  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA8  nodea  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA9  nodea  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA10 nodea  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA11 nodea  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA12 nodea  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMPB1  nodeb  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 12.4 at 0.15 uA/um, L 4, table tt
XMPB2  nodeb  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB3  nodeb  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB4  nodeb  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB5  nodeb  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB6  nodeb  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB7  nodeb  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB8  nodeb  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB9  nodeb  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB10 nodeb  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB11 nodeb  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB12 nodeb  ptop   vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Load tracking
* ----------------------------------------------------------------------------

* MT in celer_pass copies MP at 1/80. Its cascode sits at pc, so track stays
* near 1.33 to 1.45 V up to 300 uA of load and MT copies MP within 10 %.
XMCT   tracked pc    track vin   sky130_fd_pr__pfet_01v8     w=4 l=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ source-gate drop near 1.1 V at 0.2 to 1.5 uA, table tt

* The dead zone takes the first nb unit (0.48 uA at tt) of MT's current. The
* no-load MT current is 0.18 to 0.23 uA over the corners, so nothing reaches
* the diode at no load and the slow no-load loop keeps its fixed bias.
XMDZ1  tracked nb    vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dead zone, one nb unit

XMDT1  tracked tracked vss   vss   sky130_fd_pr__nfet_01v8   w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tracking diode, two units
XMDT2  tracked tracked vss   vss   sky130_fd_pr__nfet_01v8   w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Folded cascodes
* ----------------------------------------------------------------------------

* The bulk of each cascode is tied to its source in its own nwell. With the
* bulk at vin, body effect would carry about -13 dB of the input ripple onto
* nodea and add junction load there.
XMCA   mirror pc     nodea nodea sky130_fd_pr__pfet_01v8     w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gm/ID 15.4 at 0.59 uA/um, L 0.18 and 14.6 at L 0.5 (L 0.35 between), table tt, short for a fast nodea
XMCB   out    pc     nodeb nodeb sky130_fd_pr__pfet_01v8     w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gm/ID 15.4 at 0.59 uA/um, L 0.18 and 14.6 at L 0.5 (L 0.35 between), table tt, short for a fast nodea

* ----------------------------------------------------------------------------
* Cascoded mirror load
* ----------------------------------------------------------------------------

* diode side from nodea
XMKA   mirror nc     lowa  vss   sky130_fd_pr__nfet_01v8     w=4 l=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 16.1 at 1.2 uA/um, L 1, table tt
XMMA   lowa   mirror vss   vss   sky130_fd_pr__nfet_01v8     w=4.5 l=1 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58  $ gm/ID 14.7 at 1.6 uA/um, L 1, table tt, short for the mirror pole

* output side
XMKB   out    nc     lowb  vss   sky130_fd_pr__nfet_01v8     w=4 l=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 16.1 at 1.2 uA/um, L 1, table tt
XMMB   lowb   mirror vss   vss   sky130_fd_pr__nfet_01v8     w=4.5 l=1 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58  $ gm/ID 14.7 at 1.6 uA/um, L 1, table tt, short for the mirror pole

.ends celer_ea
