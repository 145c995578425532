* Celer-Rail wake-up: the controller releases power-down with the supply up
.include circuits/celer_rail.spice

* supply through 0.5 ohm, reference through 1 kohm
vsup sup 0 {vdd}
rsup sup vin 0.5
vrs  refs 0 0.7
rref refs vref 1k
cref vref 0 2p

* ----------------------------------------------------------------------------
* Controller inputs, at vin levels
* ----------------------------------------------------------------------------

* 1 MHz clock; reset released at 2 us, vref declared valid at 4 us, enable
* at 10 us (WAKE_EN of the measure script)
vclk   clk    0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
vrst   rst_n  0 pwl(0 0 2u 0 2.01u {vdd})
vok    vref_ok 0 pwl(0 0 4u 0 4.01u {vdd})
ven    en     0 pwl(0 0 10u 0 10.01u {vdd})
vload  trim_load 0 0
vcode  trim_code 0 0

* ----------------------------------------------------------------------------
* Controller in Icarus
* ----------------------------------------------------------------------------

abridge_in [trim_code trim_code trim_code trim_load vref_ok en rst_n clk]
+ [d_code2 d_code1 d_code0 d_trim_load d_vref_ok d_en d_rst_n d_clk] to_logic
* one threshold, so the controller never sees an unknown level on an edge
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1n fall_delay=1n

* d_cosim takes the first node of each list as the vector's top bit
actrl [d_code2 d_code1 d_code0 d_trim_load d_vref_ok d_en d_rst_n d_clk]
+ [d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0 d_ready d_pd] null controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/celer_ctrl_cosim.vvp"]

abridge_out [d_pd d_ready d_tap0 d_tap1 d_tap2 d_tap3 d_tap4 d_tap5 d_tap6 d_tap7]
+ [pd ready tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7] to_level
.model to_level dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* ----------------------------------------------------------------------------
* Regulator and load
* ----------------------------------------------------------------------------

x1 vin vout vref 0 pd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 celer_rail
* 1.4 V / iload; a no-load run keeps only the divider
rload vout 0 {1.4 / max(iload, 1n)}
cload vout 0 100p

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 100u 0 20n
let isup = -i(vsup)
wrdata tran.dat v(vout) v(ready) isup
.endc
.end
