* two-pole loop through the stability probe
* Loop gain ga*R1 * gb*(R2||R3) = 1000, poles at 1/(R1*C1) = 1 kHz and
* 1/((R2||R3)*(C2+C3)) = 1.59 MHz.

* forward side: gp loads with R3 C3, ga drives the first pole node
r3 gp 0 2meg
c3 gp 0 0.05p
ga n1 0 gp 0 1m
r1 n1 0 1meg
c1 n1 0 159.155p

* return side: gb drives gc, which has its own output impedance
gb 0 gc n1 0 1u
r2 gc 0 2meg
c2 gc 0 0.05p

* probe in the wire between gc and gp, as in the stability bench
vinj gp gc dc 0 ac 0
iinj 0 gp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter vinj acmag=1
alter iinj acmag=0
ac dec 50 10 1g
let tv = -v(gc)/v(gp)
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 10 1g
let ti = i(vinj)/(1 - i(vinj))
let tv = ac1.tv
wrdata loop.dat tv ti
.endc
.end
