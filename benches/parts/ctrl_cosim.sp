* ==============================================================================
*  ctrl_cosim.sp    Routed controller co-simulated in Icarus, with bridges
* ==============================================================================

* A configuration that lists posta_ctrl as a cell replaces this subcircuit
* with the routed cells at transistor level.
.subckt posta_ctrl clk rst_n mode mode_sync rst_pre rst_lna rst_bpf park valid vdd vss

* routed input nets and sink pins
Cin_clk   clk   vss 8.0f
Cin_rst_n rst_n vss 8.2f
Cin_mode  mode  vss 3.0f

* gate netlist from make ctrl
Ain   [clk rst_n mode] [d_clk d_rst_n d_mode] ctrl_in
Agate [d_clk d_rst_n d_mode] [d_mode_sync d_rst_pre d_rst_lna d_rst_bpf d_park d_valid] ctrl_gates

* output drivers
* A kit flop drives its pin from an inverter of a few kOhm, so each pin is
* driven through the dfstp_1 pull-down resistance (slope of its fall tables
* at tt) rather than held by the bridge's ideal source. Into the 12 fF to
* 20 fF outside the controller this adds about 10% to the fall times.
Amode_sync [d_mode_sync] [s_mode_sync] ctrl_mode_sync
Arst_pre   [d_rst_pre]   [s_rst_pre]   ctrl_rst_pre
Arst_lna   [d_rst_lna]   [s_rst_lna]   ctrl_rst_lna
Arst_bpf   [d_rst_bpf]   [s_rst_bpf]   ctrl_rst_bpf
Apark      [d_park]      [s_park]      ctrl_park
Avalid     [d_valid]     [s_valid]     ctrl_valid
Rmode_sync s_mode_sync mode_sync 3.2k
Rrst_pre   s_rst_pre   rst_pre   3.2k
Rrst_lna   s_rst_lna   rst_lna   3.2k
Rrst_bpf   s_rst_bpf   rst_bpf   3.2k
Rpark      s_park      park      3.2k
Rvalid     s_valid     valid     3.2k

* The kit's flop models switch 1 ns after their clock (UNIT_DELAY), and
* d_cosim adds its 1 ns output delay, so a pin moves 2 ns to 3 ns after clk
* crosses vdd/2, against 0.7 ns to 1.0 ns for the routed cells at tt. The
* clock generator's 20 ns phase gap covers the difference.
.model ctrl_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model ctrl_gates d_cosim    simulation="ivlng" sim_args=["$ROOT/build/ctrl/posta_ctrl.vvp"] delay=1n

* Ramps from 0 to 100%, each the Liberty 20% to 80% transition (tt) of the
* pin's flop into the routed net, its sinks and the load outside, over 0.6
*
*   pin        flop     load      rise     fall
*   mode_sync  dfstp_1  28.4 fF   265 ps   139 ps
*   rst_pre    dfstp_1  17.5 fF   170 ps    91 ps
*   rst_lna    dfstp_1  15.3 fF   150 ps    82 ps
*   rst_bpf    dfstp_1  19.2 fF   185 ps    99 ps
*   park       dfstp_1  14.8 fF   146 ps    79 ps
*   valid      dfrtp_1  23.3 fF   212 ps   128 ps
.model ctrl_mode_sync dac_bridge out_low=0 out_high={vdd} t_rise=442p t_fall=232p
.model ctrl_rst_pre   dac_bridge out_low=0 out_high={vdd} t_rise=283p t_fall=152p
.model ctrl_rst_lna   dac_bridge out_low=0 out_high={vdd} t_rise=250p t_fall=137p
.model ctrl_rst_bpf   dac_bridge out_low=0 out_high={vdd} t_rise=308p t_fall=165p
.model ctrl_park      dac_bridge out_low=0 out_high={vdd} t_rise=243p t_fall=132p
.model ctrl_valid     dac_bridge out_low=0 out_high={vdd} t_rise=353p t_fall=213p
.ends posta_ctrl
