* ============================================================================
* celer_gain.spice    Gain stage M13 and the Vds-matched diode Ma, Mc
* ============================================================================

.subckt celer_gain vin vss in gate nb pd pdb

* ----------------------------------------------------------------------------
* Pull-down
* ----------------------------------------------------------------------------

* The gate area (5580 um2) is the amplifier's output capacitance C1. It sets
* the Cc loop's crossing near A2*gm_c/C1, which must stay below the gate and
* output poles at 0 to 30 pF. W/L of 132 keeps in near 1.0 V with 3.4 to
* 4.1 mA at 5 mA load, which leaves MCB about 0.3 V at ss_cold.
XM13  gate  in    vss  vss  sky130_fd_pr__nfet_01v8  l=6.5  w=858  nf=132  ad=124.4  as=126.2  pd=907.8  ps=921.6  $ L 6.5 for C1, the cascoded diode raised the gain at 100 uA by 1.7 dB

* ----------------------------------------------------------------------------
* Diode
* ----------------------------------------------------------------------------

* Five units of the pass device's finger group, N = 2. Their drains sit on x,
* which Mc holds quiet, so Ma's source-drain voltage carries the input ripple
* as MP's does and the gate moves by (1 + gds/gm) of it, cancelling MP's gds.

XMA1  x     gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54  $ exact unit of MP, gm/ID 15.2 no load
XMA2  x     gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54
XMA3  x     gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54
XMA4  x     gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54
XMA5  x     gate  vin  vin  sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54

* Cascode, one unit in its own nwell on x, so body effect does not carry the
* input ripple onto x. One unit keeps the junction load on the gate below
* that of the plain diode.
XMC   gate  vbx   x    x    sky130_fd_pr__pfet_01v8  l=0.18  w=120  nf=24  ad=17.4  as=18.85  pd=126.96  ps=137.54  $ five times Ma's density, Vsd 0.4 to 1 V

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------

* vbx is the gate less a shift, filtered at 16 kHz. The fixed shift is one nb
* unit through eight res_high_po segments, (8 R/R1) n Ut ln4, about 0.19 V at
* tt. It is PTAT, which follows the Vsd at which Ma's gds cancels MP's, and
* holds Ma's Vsd near 0.12 V at 100 uA. A copy of M13 adds a shift that grows
* with load through the four top segments, so Ma stays saturated at 5 mA.
* The switch opens the string in power-down, where the gate is at vin. The
* gate sits anywhere from 0.5 V (ss_cold, 5 mA) to 1.6 V (ff_hot, no load),
* so the switch is a transmission gate. A pfet with its bulk at vin alone
* stays off below about 0.9 V.
XMSW  sh0   pd    gate gate sky130_fd_pr__pfet_01v8_lvt  l=1  w=2  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ lvt, own nwell on gate, for the upper half of the range; L 1 holds its leakage in power-down near 0.1 uA at ff_hot
XMSN  sh0   pdb   gate vss  sky130_fd_pr__nfet_01v8  l=0.15  w=2  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ lower half of the range

XRS1  sh0  sh1  vss  sky130_fd_pr__res_high_po w=0.35 l=52  $ 50 kohm segment, as R1's
XRS2  sh1  sh2  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRS3  sh2  sh3  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRS4  sh3  sh4  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRS5  sh4  sh5  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRS6  sh5  sh6  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRS7  sh6  sh7  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRS8  sh7  s  vss  sky130_fd_pr__res_high_po w=0.35 l=52

XMSB  s     nb    vss  vss  sky130_fd_pr__nfet_01v8  l=2  w=1.6  nf=1  ad=0.464  as=0.464  pd=3.78  ps=3.78  $ 0.8 of an nb unit, 0.38 uA at tt: the null of the extracted core
XMST  sh4   in    vss  vss  sky130_fd_pr__nfet_01v8  l=5  w=0.84  nf=1  ad=0.24  as=0.24  pd=2.26  ps=2.26  $ M13 over 786, about 4 uA at 5 mA: Ma keeps about 0.3 V at 5 mA for a 0.3 V fall of vin

* Filter, 2 Mohm and 5 pF (10 us). Ripple at 100 kHz reaches vbx at -16 dB.

XRF1  s  sf1  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF2  sf1  sf2  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF3  sf2  sf3  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF4  sf3  sf4  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF5  sf4  sf5  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF6  sf5  sf6  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF7  sf6  sf7  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF8  sf7  sf8  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF9  sf8  sf9  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF10  sf9  sf10  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF11  sf10  sf11  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF12  sf11  sf12  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF13  sf12  sf13  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF14  sf13  sf14  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF15  sf14  sf15  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF16  sf15  sf16  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF17  sf16  sf17  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF18  sf17  sf18  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF19  sf18  sf19  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF20  sf19  sf20  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF21  sf20  sf21  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF22  sf21  sf22  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF23  sf22  sf23  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF24  sf23  sf24  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF25  sf24  sf25  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF26  sf25  sf26  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF27  sf26  sf27  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF28  sf27  sf28  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF29  sf28  sf29  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF30  sf29  sf30  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF31  sf30  sf31  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF32  sf31  sf32  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF33  sf32  sf33  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF34  sf33  sf34  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF35  sf34  sf35  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF36  sf35  sf36  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF37  sf36  sf37  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF38  sf37  sf38  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF39  sf38  sf39  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XRF40  sf39  vbx  vss  sky130_fd_pr__res_high_po w=0.35 l=52
XCF   vbx   vss  sky130_fd_pr__cap_mim_m3_1  w=50  l=50  $ 5 pF

* ----------------------------------------------------------------------------
* Fast path
* ----------------------------------------------------------------------------

* A falling input or a rising load moves s at once while vbx lags, which
* would pin x at vin and cut Mc off. The clamp is proportional. The pair
* compares vbx with s, and only the vbx-side current, mirrored six times, in
* excess of two tail currents reaches the diode MQD, which MF copies twenty
* times. The excess starts near n Ut ln2 (about 25 mV) above s, and on a fall
* of 0.3 V/us vbx is held 50 to 60 mV above s (tt). At rest the sink holds
* trip near vss, so no current flows through the filter and small ripple
* sees only the filter.
XMQT  qt    nb    vss  vss  sky130_fd_pr__nfet_01v8  l=4  w=4  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ one nb unit, 0.48 uA: the drawn wiring loads trip and the pair's nodes
XMQ1  qv    vbx   qt   vss  sky130_fd_pr__nfet_01v8_lvt  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ one unit on vbx against four on s
XMQ2  qs    s     qt   vss  sky130_fd_pr__nfet_01v8_lvt  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ lvt keeps qt 0.2 V up at ss_cold
XMQ3  qs    s     qt   vss  sky130_fd_pr__nfet_01v8_lvt  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQ4  qs    s     qt   vss  sky130_fd_pr__nfet_01v8_lvt  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQ5  qs    s     qt   vss  sky130_fd_pr__nfet_01v8_lvt  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQP  qv    qv    vin  vin  sky130_fd_pr__pfet_01v8  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror, six to one
XMQR  qs    qs    vin  vin  sky130_fd_pr__pfet_01v8  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ matches XMQP, so both drains sit alike
XMQO1 trip  qv    vin  vin  sky130_fd_pr__pfet_01v8  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQO2 trip  qv    vin  vin  sky130_fd_pr__pfet_01v8  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQO3 trip  qv    vin  vin  sky130_fd_pr__pfet_01v8  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQO4 trip  qv    vin  vin  sky130_fd_pr__pfet_01v8  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQO5 trip  qv    vin  vin  sky130_fd_pr__pfet_01v8  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQO6 trip  qv    vin  vin  sky130_fd_pr__pfet_01v8  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQS1 trip  nb    vss  vss  sky130_fd_pr__nfet_01v8  l=4  w=4  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ threshold, two tail currents
XMQS2 trip  nb    vss  vss  sky130_fd_pr__nfet_01v8  l=4  w=4  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMQD  trip  trip  vss  vss  sky130_fd_pr__nfet_01v8  l=0.5  w=0.42  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42  $ short, so trip carries little charge
XMF   vbx   trip  vss  vss  sky130_fd_pr__nfet_01v8  l=0.5  w=8.4  nf=2  ad=1.22  as=2.44  pd=9.68  ps=19.36  $ twenty MQD units, up to 10 uA

* ----------------------------------------------------------------------------
* Fast path, low side
* ----------------------------------------------------------------------------

* At ss_cold and 5 mA s sits near 0.2 V, below the nfet pair's reach, so a
* pfet pair with the same 1:4 offset drives a second discharge device. Its
* output rests at vss through the mirror, and a weak sink holds it there
* where s is too high for the pfet tail.
XMLB  lb    nb    vss  vss  sky130_fd_pr__nfet_01v8  l=4  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ quarter nb unit, 0.12 uA
XMLD  lb    lb    vin  vin  sky130_fd_pr__pfet_01v8  l=2  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMLT  lt    lb    vin  vin  sky130_fd_pr__pfet_01v8  l=2  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ tail, 0.12 uA
XMLS  lo    s     lt   lt   sky130_fd_pr__pfet_01v8  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ one unit on s against four on vbx
XMLV1 lm    vbx   lt   lt   sky130_fd_pr__pfet_01v8  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMLV2 lm    vbx   lt   lt   sky130_fd_pr__pfet_01v8  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMLV3 lm    vbx   lt   lt   sky130_fd_pr__pfet_01v8  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMLV4 lm    vbx   lt   lt   sky130_fd_pr__pfet_01v8  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMLM  lm    lm    vss  vss  sky130_fd_pr__nfet_01v8  l=2  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror
XMLO  lo    lm    vss  vss  sky130_fd_pr__nfet_01v8  l=2  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMLK  lo    nb    vss  vss  sky130_fd_pr__nfet_01v8  l=16  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ weak hold, a sixteenth of a unit
XMLF  vbx   lo    vss  vss  sky130_fd_pr__nfet_01v8  l=6  w=0.42  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42  $ as MF

* ----------------------------------------------------------------------------
* Upward path
* ----------------------------------------------------------------------------

* After power-down vbx starts from vss while s rises with the gate, and the
* filter alone leaves vbx 0.3 V low at the end of start-up and still moving
* the output by 0.1 mV at 80 us. A mirror of the fast path charges vbx
* while it stands more than about 45 mV below s.
XMUT  ut    nb    vss  vss  sky130_fd_pr__nfet_01v8  l=4  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ quarter nb unit, 0.12 uA
XMU1  up    s     ut   vss  sky130_fd_pr__nfet_01v8_lvt  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ one unit on s against four on vbx
XMU2  ud    vbx   ut   vss  sky130_fd_pr__nfet_01v8_lvt  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMU3  ud    vbx   ut   vss  sky130_fd_pr__nfet_01v8_lvt  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMU4  ud    vbx   ut   vss  sky130_fd_pr__nfet_01v8_lvt  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMU5  ud    vbx   ut   vss  sky130_fd_pr__nfet_01v8_lvt  l=1  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMUP  ud    ud    vin  vin  sky130_fd_pr__pfet_01v8  l=2  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror, rests high at up
XMUO  up    ud    vin  vin  sky130_fd_pr__pfet_01v8  l=2  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMUC  vbx   up    vin  vin  sky130_fd_pr__pfet_01v8  l=2  w=0.42  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42  $ about 4 uA, 0.8 V/us on 5 pF, so vbx has arrived when the output has
XMUQ  up    pdb   vin  vin  sky130_fd_pr__pfet_01v8  l=0.15  w=0.42  nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42  $ off in power-down, where the pair has no tail and up would float low against the clamp

* Power-down: vbx to vss, so Mc wakes as a closed switch
XMPD  vbx   pd    vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Gate damping
* ----------------------------------------------------------------------------

* Mc lowers the diode's conductance and the gain margin at 0 pF falls near
* 4 dB. The series RC loads the gate above a few MHz at light load only and
* passes 1 uS at 100 kHz, beside 0.8 mS of diode.
* The RC corner, about 6.5 MHz, sits just above the 0 pF crossing at light
* load, where its lead makes up for the output node's damping. That damping
* falls with MP's output conductance as the input rises, worst with slow
* transistors at 1.95 V. A larger capacitor lowers the gate pole and costs
* margin at 100 pF and 200 uA (ff_hot), and a smaller one the lead at 0 pF.
* L 19 in place of 17 adds about 1 deg at the 0 pF light-load points, of the
* 1.4 deg that Cc's 3.7 pF takes there; a longer one costs gain margin
* (6.5 dB at L 21, extracted core).
XRZ   gate  zz    vss  sky130_fd_pr__res_high_po w=1.41 l=19  $ 4.7 kohm at tt
XCZ   zz    vin   sky130_fd_pr__cap_mim_m3_1  w=51  l=51  $ 5.2 pF, bottom plate on vin

.ends celer_gain
