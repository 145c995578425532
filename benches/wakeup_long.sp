* Celer-Rail wake-up after 1 ms of power-down, controller in the loop
.include circuits/celer_rail.spice
* Copies of the assist's output devices, which show whether the assist pushes
* or pulls on ea in power-down, where the clamp holds ea at vss, and on the
* wake-up
.include benches/assist_probe.inc

* supply through 0.5 ohm, reference through 1 kohm
vsup sup 0 {vdd}
rsup sup vin 0.5
vrs  refs 0 0.7
rref refs vref 1k
cref vref 0 2p

* ----------------------------------------------------------------------------
* Controller inputs, at vin levels
* ----------------------------------------------------------------------------

* First wake as in the wake-up bench (enable at 10 us), power-down from 100 us
* to 1.1 ms, then the wake that is measured (PD_AT and WAKE_AGAIN of the
* measure script). The clock stops during power-down so that the timestep can
* grow. awake low holds the count clear there, so no clock edge would matter.
vclk1  clk    clk2 pulse(0 {vdd} 0.5u 10n 10n 490n 1u 100)
vclk2  clk2   0    pulse(0 {vdd} 1090.5u 10n 10n 490n 1u)
vrst   rst_n  0 pwl(0 0 2u 0 2.01u {vdd})
vok    vref_ok 0 pwl(0 0 4u 0 4.01u {vdd})
ven    en     0 pwl(0 0 10u 0 10.01u {vdd} 100u {vdd} 100.01u 0 1100u 0 1100.01u {vdd})
vload  trim_load 0 0
vcode  trim_code 0 0

* ----------------------------------------------------------------------------
* Controller in Icarus
* ----------------------------------------------------------------------------

abridge_in [trim_code trim_code trim_code trim_load vref_ok en rst_n clk]
+ [d_code2 d_code1 d_code0 d_trim_load d_vref_ok d_en d_rst_n d_clk] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1n fall_delay=1n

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
rload vout 0 {1.4 / max(iload, 1n)}
cload vout 0 100p

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The clock edges hold the step short while the regulator runs. The 0.5 us
* limit matters only in power-down.
save vout ready pushg @m.xpush.msky130_fd_pr__pfet_01v8[id] @m.xpull.msky130_fd_pr__nfet_01v8[id]
tran 20n 1200u 0 0.5u
let push = @m.xpush.msky130_fd_pr__pfet_01v8[id]
let pull = @m.xpull.msky130_fd_pr__nfet_01v8[id]
let dq = v(pushg)
wrdata tran.dat v(vout) v(ready) push pull dq
.endc
.end
