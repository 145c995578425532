* Celer-Rail model: small-signal figures of MP and MT at one load
.include "$header"
.include "$netlist"

vvin   vin   0 {vdd}  ac 0
vgate  gate  0 $vgate ac 0
vout   vout  0 1.4    ac 0
vtrack track 0 1.4

xpass  vin gate vout track celer_pass

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let mp_current = i(vout)
let mt_current = i(vtrack)
wrdata pass_op.dat mp_current mt_current

* gate driven
alter vgate acmag=1
ac dec 10 10 100meg
let out_current = i(vout)
let gate_current = i(vgate)
let track_current = i(vtrack)
wrdata pass_gate.dat out_current gate_current track_current

* output driven
alter vgate acmag=0
alter vout acmag=1
ac dec 10 10 100meg
let out_current = i(vout)
let gate_current = i(vgate)
wrdata pass_out.dat out_current gate_current

* input driven
alter vout acmag=0
alter vvin acmag=1
ac dec 10 10 100meg
let out_current = i(vout)
let gate_current = i(vgate)
wrdata pass_in.dat out_current gate_current
.endc
.end
