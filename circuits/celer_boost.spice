* ============================================================================
* celer_boost.spice    Slew assist on the amplifier output
* ============================================================================

.subckt celer_boost vin vss vref fb vout ea nb pdb

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------

* Every current here is a copy of one nb sub-unit (0.08 uA at tt), so nothing
* flows before the bias is up and the thresholds keep their ratios at every
* corner. Only these pfet copies and the output mirrors sit on vin.
XMNR   pr     nb     vss    vss   sky130_fd_pr__nfet_01v8  w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ sub-unit, 1/8 of an nb unit
XMPR   pr     pr     vin    vin   sky130_fd_pr__pfet_01v8  w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The DC error steers two sub-units between pf (output high) and pt (output
* low). pf raises the threshold of the rate push. pt raises that of the pull,
* the current that the level push may deliver and its replica current, so a
* high output holds the push off and a low output holds the pull off.
XMNP   tl     nb     vss    vss   sky130_fd_pr__nfet_01v8  w=1 l=4 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16  $ two sub-units
XMEF   pf     fb     tl     vss   sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMER   pt     vref   tl     vss   sky130_fd_pr__nfet_01v8  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF   pf     pf     vin    vin   sky130_fd_pr__pfet_01v8  w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPT   pt     pt     vin    vin   sky130_fd_pr__pfet_01v8  w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Push, rate detector
* ----------------------------------------------------------------------------

* A falling output pulls sp down through the capacitor, and the common-gate
* MDQ then carries the capacitor current C dvout/dt on top of its one
* sub-unit of rest current. Its gate vbp is a stack of two diodes, so sp rests
* about n Ut ln4 below one diode drop above vss and the sink keeps its
* headroom. Current beyond the threshold (one sub-unit plus pf's share)
* reaches the diode of the push mirror: the push starts near 0.3 V/us of fall.
XCP    sp     vout   sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF: the capacitor current is the detector signal, and 0.2 pF gave too little of it over the drawn wiring
XMRQS  vbp    pr     vin    vin   sky130_fd_pr__pfet_01v8  w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRQA  vbp    vbp    rq     vss   sky130_fd_pr__nfet_01v8  w=2 l=0.5 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74  $ four MDQ units
XMRQB  rq     rq     vss    vss   sky130_fd_pr__nfet_01v8  w=2 l=0.5 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
XMDQ   dq     vbp    sp     vss   sky130_fd_pr__nfet_01v8  w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSQ   sp     nb     vss    vss   sky130_fd_pr__nfet_01v8  w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ rest current, one sub-unit
XCQ    vbp    vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF: vbp rises at 0.1 V/us as the bias comes up, so sp's 1 pF charges with less than the push's threshold
* sp starts at vss and must rise to its rest level once vbp is up. Through MDQ
* alone that charge would come from dq and fire the push during start-up
* (17.6 % overshoot at ss, -40 C, 1.65 V with passives low). MSU, a quarter of
* MDQ's strength, lends it from vin; it takes about a fifth of the detector's
* signal on a falling output.
XMSU   vin    vbp    sp     vss   sky130_fd_pr__nfet_01v8  w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ precharge of sp, quarter of MDQ
XMTQB  dq     pr     vin    vin   sky130_fd_pr__pfet_01v8  w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ threshold
XMTQF  dq     pf     vin    vin   sky130_fd_pr__pfet_01v8  w=1 l=4 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16  $ threshold, twice pf

* ----------------------------------------------------------------------------
* Push, level detector
* ----------------------------------------------------------------------------

* MDP's gate takes vout through the capacitor and rests at the replica MRP's
* drop. A fall is held on gp (MRP turns off and the replica current recharges
* 0.2 pF at 0.4 to 1.7 V/us), so the push lasts while the output stays low.
* MDP can sink ten times the replica current and so holds dp low until gp
* has fallen 40 to 60 mV. Then the threshold current from pt, which a high
* output takes to zero, turns XMXD on, and XMXO sinks four times it from the
* push diode.
* The series device XMSP takes its gate from fb, not nb. With nb, the push
* fired when the bias came up during start-up, before gp had charged to its
* rest level, and the output overshot by 8 to 16 %. From fb it stays off
* until the output is near regulation and still passes 2 uA with fb 150 mV
* low, which is four times what XMXO asks for.
XCPP   gp     vout   sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF
XMRPS  gp     pr     vin    vin   sky130_fd_pr__pfet_01v8  w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRPT  gp     pt     vin    vin   sky130_fd_pr__pfet_01v8  w=1 l=4 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16  $ twice pt
XMRP   gp     gp     vss    vss   sky130_fd_pr__nfet_01v8  w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ replica
XMDP   dp     gp     vss    vss   sky130_fd_pr__nfet_01v8  w=5 l=0.5 nf=10 ad=0.725 as=0.87 pd=7.9 ps=9.48  $ ten replica units
XMTP   dp     pt     vin    vin   sky130_fd_pr__pfet_01v8  w=1.5 l=4 nf=3 ad=0.29 as=0.29 pd=3.16 ps=3.16  $ threshold, three times pt
XMXD   dp     dp     vss    vss   sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMXO   dq     dp     xp     vss   sky130_fd_pr__nfet_01v8  w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP   xp     fb     vss    vss   sky130_fd_pr__nfet_01v8  w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ four nb units' size

* ----------------------------------------------------------------------------
* Push mirror
* ----------------------------------------------------------------------------

* Gain 100. The threshold sources hold dq at vin at rest. Each side is a
* stack of two equal devices. A single W 100 output passed 10 nA into ea at
* ff_hot, where dq rests about 30 mV below vin, and that current followed vin
* through DIBL and took about 10 dB off the DC rejection at 100 uA.
XMPDA  dqm    dq     vin    vin   sky130_fd_pr__pfet_01v8  w=0.5 l=0.18 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one diode unit
XMPDP  dq     dq     dqm    vin   sky130_fd_pr__pfet_01v8  w=0.5 l=0.18 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPUA  pm     dq     vin    vin   sky130_fd_pr__pfet_01v8  w=50 l=0.18 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48  $ a hundred diode units; W 50 keeps dq's load that of the single W 100 output
XMPUSH ea     dq     pm     vin   sky130_fd_pr__pfet_01v8  w=50 l=0.18 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* In power-down the output falls through the divider and the load, which the
* rate detector reads as a fall while its bias decays: the push lent about
* 1.3 uA to ea for some 30 us against the clamp that holds ea at vss (tt).
* XMPQ holds the push mirror's gate at vin there; in operation it is off and
* its leakage only holds the push further off.
XMPQ   dq     pdb    vin    vin   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ push off in power-down

* ----------------------------------------------------------------------------
* Pull, rate detector
* ----------------------------------------------------------------------------

* MDN's gate takes vout through the capacitor. A rise is clamped by the
* replica diode within about 90 ns, so MDN answers to fast rises only. It
* rests near 0.04 uA against a threshold of 16 sub-units (eight fixed, eight
* from pt). A replica held by a series sub-unit kept rises for longer and cut
* the release overshoot to 350 mV, but it fired after the push-driven
* overshoot on the rising load edge and oscillated at 0 pF with no load.
XCN    gn     vout   sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF
XMRNS  gn     pr     vin    vin   sky130_fd_pr__pfet_01v8  w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRN   gn     gn     vss    vss   sky130_fd_pr__nfet_01v8  w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ replica
XMDN   dn     gn     xn     vss   sky130_fd_pr__nfet_01v8  w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN   xn     nb     vss    vss   sky130_fd_pr__nfet_01v8  w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ four nb units
XMTNB  dn     pr     vin    vin   sky130_fd_pr__pfet_01v8  w=4 l=4 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9  $ threshold, eight sub-units
XMTNT  dn     pt     vin    vin   sky130_fd_pr__pfet_01v8  w=4 l=4 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9  $ threshold, eight times pt

* ----------------------------------------------------------------------------
* Pull mirrors
* ----------------------------------------------------------------------------

* Gain 30. The sub-unit keeper holds nd at vss against coupling from ea.
* The pfets are 0.5 um long because at L 0.15 XMPON leaked 0.1 uA from vin
* into nd at ff_hot, which lifted nd 0.13 V and made XMPULL's current follow
* vin, costing another 10 dB of DC rejection.
XMPDN  dn     dn     vin    vin   sky130_fd_pr__pfet_01v8  w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPON  nd     dn     vin    vin   sky130_fd_pr__pfet_01v8  w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMKN   nd     nb     vss    vss   sky130_fd_pr__nfet_01v8  w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNDN  nd     nd     vss    vss   sky130_fd_pr__nfet_01v8  w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPULL ea     nd     vss    vss   sky130_fd_pr__nfet_01v8  w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ----------------------------------------------------------------------------
* Hold while the bias is down
* ----------------------------------------------------------------------------

* After a power-off ea, vbp and the detector nodes keep their charge for a
* millisecond and more, and on the next supply ramp the push mirror, with
* nothing holding dq, fired into ea while M13 dragged the pass gate down
* (15 to 24 % of overshoot). A rising supply lifts hold through XMHC until
* the bias runs and one nb unit pulls it back to vss. Meanwhile ea is held at
* vss and dq at vin, so the amplifier alone starts the output, from a
* defined state. With the supply steady, hold rests at vss and costs nothing.
XMHC   hold   vin    sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pF, about 70 nA on a 10 us ramp, against nA of an nb unit whose gate keeps 0.4 V
XMHN   hold   nb     vss    vss   sky130_fd_pr__nfet_01v8  w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one nb unit
XMHE   ea     hold   vss    vss   sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ empties 31 pF of ea within 1 us with hold at 0.5 V
XMHIP  holdb  hold   vin    vin   sky130_fd_pr__pfet_01v8  w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHIN  holdb  hold   vss    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHQ   dq     holdb  vin    vin   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ push off, as XMPQ

.ends celer_boost
