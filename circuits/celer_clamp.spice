* ============================================================================
* celer_clamp.spice    Power-down clamps of the signal path
* ============================================================================

.subckt celer_clamp vin vss pd pdb ea gate

* Amplifier output to vss, so M13 is off and wake-up starts from a known ea.
* The drain adds about 1 fF to the 6 to 8 pF of M13's gate.
XMCE  ea    pd    vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ discharges C1 in tens of ns

* Pass gate to vin, so MP and MT carry nothing and the tracking stops
XMCG  gate  pdb   vin  vin  sky130_fd_pr__pfet_01v8  w=2  l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ beside Ma's 600 um diode, only leakage matters

.ends celer_clamp
