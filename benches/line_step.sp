* Celer-Rail line step: input 1.65 V to 1.95 V and back, 1 us edges, 100 pF
.include circuits/celer_rail.spice

* edges at 10 us and 40 us, as tools/measure/transient.py expects; 30 us after
* each edge lets the cascode bias vbx settle
vsup sup 0 pwl(0 1.65 10u 1.65 11u 1.95 40u 1.95 41u 1.65 70u 1.65)
rsup sup vin 0.5
vrs  refs 0 0.7
rref refs vref 1k
cref vref 0 2p

x1 vin vout vref 0 0 0 0 0 0 vin 0 0 0 celer_rail
iload vout 0 {iload}
cload vout 0 100p

* ----------------------------------------------------------------------------
* Copies of the assist's output devices
* ----------------------------------------------------------------------------

* An extracted core renumbers its devices, so the push and pull currents are
* read from copies of the output devices of celer_boost (same sizes) whose
* terminals follow the inner nets dq, pm, nd and ea through ideal buffers,
* which draw nothing from the regulator. Only the channel current is read.
* The assist's output devices are copied here and driven from its nodes. The
* schematic names them x1.xrail.xcore.xboost.dq and the extracted core
* x1.xrail.xcore.xboost_dq; each name is tied to ground through 1 Tohm (1 pA
* at the real node), so the name absent at this level sits at 0 V and the sum
* reads the real node. The push gate rests within a threshold of vin, so a
* sum near 0 V means that neither name was found, which the measurement
* rejects (column dq).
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout pushg @m.xpush.msky130_fd_pr__pfet_01v8[id] @m.xpull.msky130_fd_pr__nfet_01v8[id]
op
tran 5n 70u 0 5n
let push = @m.xpush.msky130_fd_pr__pfet_01v8[id]
let pull = @m.xpull.msky130_fd_pr__nfet_01v8[id]
let dq = v(pushg)
wrdata tran.dat v(vout) push pull dq
.endc
.end
