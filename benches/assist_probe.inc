* ============================================================================
* assist_probe.inc    Copies of the slew assist's output devices, for benches
* ============================================================================
* An extracted core renumbers its devices, so the push and pull currents are
* read from copies of celer_boost's output devices (same sizes), whose
* terminals follow the inner nets dq, pm, nd and ea through ideal buffers that
* draw nothing from the regulator. Only the channel current is read.
*
* The schematic names an inner net x1.xrail.xcore.xboost.dq and the extracted
* core x1.xrail.xcore.xboost_dq. Each name is tied to ground through 1 Tohm
* (1 pA at the real node), so the name absent at this level sits at 0 V and
* the sum reads the real node. The push gate rests within a threshold or two
* of vin, so a sum near 0 V means that neither name was found, which the
* measurement rejects (column dq). The deck saves pushg and the two currents:
*   save pushg @m.xpush.msky130_fd_pr__pfet_01v8[id] @m.xpull.msky130_fd_pr__nfet_01v8[id]
rdq1 x1.xrail.xcore.xboost.dq 0 1e12
rdq2 x1.xrail.xcore.xboost_dq 0 1e12
rpm1 x1.xrail.xcore.xboost.pm 0 1e12
rpm2 x1.xrail.xcore.xboost_pm 0 1e12
rnd1 x1.xrail.xcore.xboost.nd 0 1e12
rnd2 x1.xrail.xcore.xboost_nd 0 1e12
bpg  pushg  0 v = v(x1.xrail.xcore.xboost.dq) + v(x1.xrail.xcore.xboost_dq)
bpm  pushm  0 v = v(x1.xrail.xcore.xboost.pm) + v(x1.xrail.xcore.xboost_pm)
epd  pushd  0 x1.xrail.ea 0 1
xpush pushd pushg pushm vin sky130_fd_pr__pfet_01v8 w=50 l=0.18 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

bng  pullg  0 v = v(x1.xrail.xcore.xboost.nd) + v(x1.xrail.xcore.xboost_nd)
end  pulld  0 x1.xrail.ea 0 1
xpull pulld pullg 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
