* Celer-Rail supply rejection at 100 uA and 5 mA, 100 pF
.include circuits/celer_rail.spice

* one regulator a load, each with its own supply
vsup1 sup1 0 {vdd} ac 1
rsup1 sup1 vin1 0.5
vsup2 sup2 0 {vdd} ac 1
rsup2 sup2 vin2 0.5
vrs   refs 0 0.7
rref  refs vref 1k
cref  vref 0 2p

x1 vin1 vout1 vref 0 0 0 0 0 0 vin1 0 0 0 celer_rail
il1 vout1 0 100u
cl1 vout1 0 100p

x2 vin2 vout2 vref 0 0 0 0 0 0 vin2 0 0 0 celer_rail
il2 vout2 0 5m
cl2 vout2 0 100p

.options klu

.control
set num_threads=1
ac dec 20 0.1 100meg

* rejection, read at the vin pins
let rej1 = -db(v(vout1) / v(vin1))
let rej2 = -db(v(vout2) / v(vin2))
let nodea = db(v(x1.xrail.xcore.nodea) / v(vin1))
meas ac psrr_dc_100u_db find rej1 at=0.1
meas ac psrr_dc_5m_db   find rej2 at=0.1
meas ac psrr_100k_db    find rej1 at=100k
meas ac psrr_1m_db      find rej1 at=1meg
meas ac psrr_100k_5m_db find rej2 at=100k
meas ac nodea_100k_db   find nodea at=100k
let spread = abs(psrr_dc_100u_db - psrr_dc_5m_db)
echo "psrr_dc_spread_db = $&spread"
.endc
.end
