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
.include benches/assist_probe.inc

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout pushg @m.xpush.msky130_fd_pr__pfet_01v8[id] @m.xpull.msky130_fd_pr__nfet_01v8[id]
tran 5n 70u 0 5n
let push = @m.xpush.msky130_fd_pr__pfet_01v8[id]
let pull = @m.xpull.msky130_fd_pr__nfet_01v8[id]
let dq = v(pushg)
wrdata tran.dat v(vout) push pull dq
.endc
.end
