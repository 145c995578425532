* ============================================================================
* celer_ea.spice    Folded-cascode error amplifier with lvt input pair
* ============================================================================

.subckt celer_ea vin vss inp inn out nodea nb pb pc nc

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------

* tail sink, six bias units (2.8 uA at tt)
* The pair current sets gm1 and with it 0.5*gm1/Cc. More current buys loop
* gain at 100 kHz and costs phase margin at no load with 100 pF. The tail and the top sources are
* repeated unit instances, not nf, because the kit threshold carries a width
* term in total w and a multi-finger device would not ratio to the bias unit.
XMT1   tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nb unit, gm/ID 20.2 at 0.24 uA/um, L 2, table tt
XMT2   tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3   tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4   tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5   tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT6   tail   nb     vss   vss   sky130_fd_pr__nfet_01v8     w=2 l=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference side (inp), two instances
XMIA1  nodea  inp    tail  vss   sky130_fd_pr__nfet_01v8_lvt w=8 l=2   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gm/ID 22.8 at 0.09 uA/um, L 2, table tt, area for 1.4 mV pair sigma
XMIA2  nodea  inp    tail  vss   sky130_fd_pr__nfet_01v8_lvt w=8 l=2   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* feedback side (inn), two instances
XMIB1  nodeb  inn    tail  vss   sky130_fd_pr__nfet_01v8_lvt w=8 l=2   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ gm/ID 22.8 at 0.09 uA/um, L 2, table tt, area for 1.4 mV pair sigma
XMIB2  nodeb  inn    tail  vss   sky130_fd_pr__nfet_01v8_lvt w=8 l=2   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ----------------------------------------------------------------------------
* Top sources
* ----------------------------------------------------------------------------

* twenty units each (6.1 uA a side at tt), each twice the bias unit's W and L
* The folded branches carry 4.7 uA so that the amplifier output, which holds
* C1 (M13's gate, 6 to 8 pF), slews near 0.7 V/us in a load step. The longer
* L of these units gives less current than the bias unit's W/L suggests. Each unit has
* four times the bias unit's area, because the top sources' current mismatch
* is referred to the input through I/gm1.
XMPA1  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 12.4 at 0.15 uA/um, L 4, table tt
XMPA2  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA3  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA4  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA5  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA6  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA7  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA8  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA9  nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA10 nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA11 nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA12 nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA13 nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA14 nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA15 nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA16 nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA17 nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA18 nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA19 nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA20 nodea  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMPB1  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 12.4 at 0.15 uA/um, L 4, table tt
XMPB2  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB3  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB4  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB5  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB6  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB7  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB8  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB9  nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB10 nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB11 nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB12 nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB13 nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB14 nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB15 nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB16 nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB17 nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB18 nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB19 nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB20 nodeb  pb     vin   vin   sky130_fd_pr__pfet_01v8     w=2 l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
XMMA   lowa   mirror vss   vss   sky130_fd_pr__nfet_01v8     w=3 l=1   nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ gm/ID 14.7 at 1.6 uA/um, L 1, table tt, short for the mirror pole

* output side
XMKB   out    nc     lowb  vss   sky130_fd_pr__nfet_01v8     w=4 l=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 16.1 at 1.2 uA/um, L 1, table tt
XMMB   lowb   mirror vss   vss   sky130_fd_pr__nfet_01v8     w=3 l=1   nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ gm/ID 14.7 at 1.6 uA/um, L 1, table tt, short for the mirror pole

* wire loads, nodea and nodeb include the cascode nwell
Cw1 nodea  vss 6f
Cw2 nodeb  vss 6f
Cw3 tail   vss 3f
Cw4 mirror vss 3f
Cw5 lowa   vss 1f
Cw6 lowb   vss 1f

.ends celer_ea
