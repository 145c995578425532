celer_ctrl co-simulation check through d_cosim and Icarus
* ============================================================================
* cosim_check.sp    celer_ctrl in ngspice through d_cosim
* ============================================================================

* Run from the project's root after make cosim. Bridge vectors list the most
* significant bit first, so the order is that of din and dout in
* celer_ctrl_cosim.sv.

.param vsupply=1.8

* ----------------------------------------------------------------------------
* Controller and bridges
* ----------------------------------------------------------------------------
.model celer_ctrl_vlog d_cosim simulation="ivlng" sim_args=["build/logic/celer_ctrl_cosim.vvp"]
.model ctrl_in   adc_bridge in_low={vsupply/2} in_high={vsupply/2}
.model ctrl_out  dac_bridge out_low=0 out_high={vsupply} t_rise=2n t_fall=2n

ain   [trim2 trim1 trim0 trim_load vref_ok en rst_n clk]
+     [d_trim2 d_trim1 d_trim0 d_trim_load d_vref_ok d_en d_rst_n d_clk] ctrl_in
actrl [d_trim2 d_trim1 d_trim0 d_trim_load d_vref_ok d_en d_rst_n d_clk]
+     [d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0 d_ready d_pd] celer_ctrl_vlog
aout  [d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0 d_ready d_pd]
+     [tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 ready pd] ctrl_out

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* The expected edges in tools/logic/cosim.py follow these times, so change
* both together.

* 1 MHz clock, rising edges at 0.5 us plus whole microseconds
vclk   clk       0  pulse(0 {vsupply} 0.495u 10n 10n 0.49u 1u)
vrst   rst_n     0  pwl(0 0  2u 0  2.01u {vsupply})
ven    en        0  pwl(0 0  3.2u 0  3.21u {vsupply}  80u {vsupply}  80.01u 0  80.2u 0  80.21u {vsupply})
vref   vref_ok   0  pwl(0 0  5.3u 0  5.31u {vsupply})
vload  trim_load 0  pwl(0 0  10u 0  10.01u {vsupply}  11u {vsupply}  11.01u 0)
vtrim2 trim2     0  0
vtrim1 trim1     0  {vsupply}
vtrim0 trim0     0  {vsupply}

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 10n 160u

* Thresholds at half of vsupply
meas tran pd_fall     when v(pd)=0.9    fall=1
meas tran ready_rise  when v(ready)=0.9 rise=1
meas tran ready_fall  when v(ready)=0.9 fall=1
meas tran ready_again when v(ready)=0.9 rise=2
meas tran tap4_reset  find v(tap4) at=8u
meas tran tap3_loaded find v(tap3) at=20u
meas tran tap4_loaded find v(tap4) at=20u
.endc

.end
