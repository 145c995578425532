* Celer-Rail amplifier currents against load, with MT against I_MP/K
* ============================================================================
* currents.sp    amplifier and tracking currents over load
* ============================================================================
.include circuits/celer_rail.spice

vsup sup 0 {vdd}
rsup sup vin 0.5
vrs  refs 0 0.7
rref refs vref 1k
cref vref 0 2p

x1 vin vout vref 0 0 0 0 0 0 vin 0 0 0 celer_rail
iload vout 0 0
cload vout 0 100p

.options klu

.control
set num_threads=1

* Device currents are read by name, so the deck runs on the schematic only
* (signoff sim ... --schematic); an extracted core renames its devices.
foreach load 0 100u 300u 1m 5m
  alter iload dc = $load
  op
  let tail = @m.x1.xrail.xcore.xea.xmia1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.x1.xrail.xcore.xea.xmia2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.x1.xrail.xcore.xea.xmib1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.x1.xrail.xcore.xea.xmib2.msky130_fd_pr__nfet_01v8_lvt[id]
  let fold_a = abs(@m.x1.xrail.xcore.xea.xmca.msky130_fd_pr__pfet_01v8[id])
  let fold_b = abs(@m.x1.xrail.xcore.xea.xmcb.msky130_fd_pr__pfet_01v8[id])
  let mt = abs(@m.x1.xrail.xpass.xmt.msky130_fd_pr__pfet_01v8[id])
  let mp = abs(@m.x1.xrail.xpass.xmp1.msky130_fd_pr__pfet_01v8[id] + @m.x1.xrail.xpass.xmp2.msky130_fd_pr__pfet_01v8[id] + @m.x1.xrail.xpass.xmp3.msky130_fd_pr__pfet_01v8[id] + @m.x1.xrail.xpass.xmp4.msky130_fd_pr__pfet_01v8[id] + @m.x1.xrail.xpass.xmp5.msky130_fd_pr__pfet_01v8[id] + @m.x1.xrail.xpass.xmp6.msky130_fd_pr__pfet_01v8[id] + @m.x1.xrail.xpass.xmp7.msky130_fd_pr__pfet_01v8[id] + @m.x1.xrail.xpass.xmp8.msky130_fd_pr__pfet_01v8[id] + @m.x1.xrail.xpass.xmp9.msky130_fd_pr__pfet_01v8[id] + @m.x1.xrail.xpass.xmp10.msky130_fd_pr__pfet_01v8[id])
  let tail_ua = tail * 1e6
  let fold_a_ua = fold_a * 1e6
  let fold_b_ua = fold_b * 1e6
  let mt_ua = mt * 1e6
  let mt_ratio = mt / (mp / 80)
  echo "tail_ua_$load = $&tail_ua"
  echo "fold_a_ua_$load = $&fold_a_ua"
  echo "fold_b_ua_$load = $&fold_b_ua"
  echo "mt_ua_$load = $&mt_ua"
  echo "mt_over_imp_k_$load = $&mt_ratio"
end
.endc
.end
