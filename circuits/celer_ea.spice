* ============================================================================
* celer_ea.spice    Folded-cascode error amplifier with lvt input pair
* ============================================================================

.subckt celer_ea vin vss inp inn out nodea nb pb pc nc

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------

* tail sink, 12 bias units (6 uA)
* The tail and the top sources are repeated unit instances, not nf, because
* the kit threshold carries a width term in total w and a multi-finger device
* would not ratio to the bias unit.
XMT1   tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nb unit, gm/ID 20.1 at L 2, table tt, 0.11 V margin at ss_cold
XMT2   tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3   tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4   tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5   tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT6   tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT7   tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT8   tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT9   tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT10  tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT11  tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT12  tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference side (inp), two instances
XMIA1  nodea  inp    tail  vss   sky130_fd_pr__nfet_01v8_lvt w=8 l=2   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gm/ID 22.3 at L 2, table tt, area for 1.4 mV pair sigma
XMIA2  nodea  inp    tail  vss   sky130_fd_pr__nfet_01v8_lvt w=8 l=2   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* feedback side (inn), two instances
XMIB1  nodeb  inn    tail  vss   sky130_fd_pr__nfet_01v8_lvt w=8 l=2   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gm/ID 22.3 at L 2, table tt, area for 1.4 mV pair sigma
XMIB2  nodeb  inn    tail  vss   sky130_fd_pr__nfet_01v8_lvt w=8 l=2   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ----------------------------------------------------------------------------
* Top sources
* ----------------------------------------------------------------------------

* 12 bias units each (6 uA)
XMPA1  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pb unit, gm/ID 9.6 at L 2, table tt, vdsat 0.13 V at ss_cold
XMPA2  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA3  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA4  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA5  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA6  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA7  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA8  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA9  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA10 nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA11 nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA12 nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMPB1  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pb unit, gm/ID 9.6 at L 2, table tt, vdsat 0.13 V at ss_cold
XMPB2  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB3  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB4  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB5  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB6  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB7  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB8  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB9  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB10 nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB11 nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB12 nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Folded cascodes
* ----------------------------------------------------------------------------

* The bulk of each cascode is tied to its source in its own nwell. With the
* bulk at vin, body effect would carry about -13 dB of the input ripple onto
* nodea and add junction load there.
XMCA   mirror pc     nodea nodea sky130_fd_pr__pfet_01v8     w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gm/ID 15.8 at L 0.5, table tt, short for a fast nodea
XMCB   out    pc     nodeb nodeb sky130_fd_pr__pfet_01v8     w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gm/ID 15.8 at L 0.5, table tt, short for a fast nodea

* ----------------------------------------------------------------------------
* Cascoded mirror load
* ----------------------------------------------------------------------------

* diode side from nodea
XMKA   mirror nc     lowa  vss   sky130_fd_pr__nfet_01v8     w=4 l=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 17.3 at L 1, table tt
XMMA   lowa   mirror vss   vss   sky130_fd_pr__nfet_01v8     w=3 l=1   nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ gm/ID 17.4 at L 1, table tt, short for the mirror pole

* output side
XMKB   out    nc     lowb  vss   sky130_fd_pr__nfet_01v8     w=4 l=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 17.3 at L 1, table tt
XMMB   lowb   mirror vss   vss   sky130_fd_pr__nfet_01v8     w=3 l=1   nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ gm/ID 17.4 at L 1, table tt, short for the mirror pole

* wire loads, nodea and nodeb include the cascode nwell
Cw1 nodea  vss 6f
Cw2 nodeb  vss 6f
Cw3 tail   vss 3f
Cw4 mirror vss 3f
Cw5 lowa   vss 1f
Cw6 lowb   vss 1f

.ends celer_ea
