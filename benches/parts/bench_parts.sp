* ==============================================================================
*  bench_parts.sp    Shared testbench sources, electrode and sampler
* ==============================================================================

* ------------------------------------------------------------------------------
*  Electrode
* ------------------------------------------------------------------------------

* Tissue source behind the 200 pF probe electrode. The electrode is the
* bench's own capacitor, so it may be ideal.
.subckt bench_electrode tissue vin
Cel tissue vin 200p
.ends bench_electrode

* ------------------------------------------------------------------------------
*  Supplies and references
* ------------------------------------------------------------------------------

* 500 nA from vdd into the ibias pin
.subckt bench_bias ibias vdd
Ibias vdd ibias 500n
.ends bench_bias

* Mid-rail reference through a 1 kOhm source impedance with its bypass, half
* of the supply node so that it follows a supply ramp
.subckt bench_vcm vcm vdd vss
Eref ref vss vdd vss 0.5
Rref ref vcm 1k
Cref vcm vss 100p
.ends bench_vcm

* ------------------------------------------------------------------------------
*  Clock
* ------------------------------------------------------------------------------

* 20 kHz with 5 ns edges through 1 kOhm, high half first. The clock is high
* at the operating point, so the sampler tracks vout. Started low, it left the
* held node floating, and the operating point of sweep_spike failed at ss,
* 1.62 V, 0 C with low passives.
.subckt bench_clock clk vss
Vclk ck vss PULSE({vdd} 0 25u 5n 5n 24.995u 50u)
Rclk ck clk 1k
.ends bench_clock

* The same clock with every edge resolved. At the first corner of a period
* ngspice rounds the period count of a PULSE down at some periods (275 us,
* 425 us, 1025 us, 125 of 2799 edges in 70 ms) and drops the breakpoint at
* the end of that edge, so one step of several nanoseconds takes the whole
* falling edge. The marker's own corners fall on the clock's falling edges in
* the middle of its period, where the count is exact, so both breakpoints of
* every edge are kept. The controller's kit flops need it, because a falling
* edge taken in one step clocks them on that edge too.
.subckt bench_clock_marked clk vss
Vclk  ck   vss PULSE({vdd} 0 25u 5n 5n 24.995u 50u)
Rclk  ck   clk 1k
Vmark mark vss PULSE(0 {vdd} 0 5n 5n 24.995u 50u)
Rmark mark vss 1meg
.ends bench_clock_marked

* Held clock for the .ac and .noise runs, sampler tracking
.subckt bench_clock_high clk vss
Vclk ck vss {vdd}
Rclk ck clk 1k
.ends bench_clock_high

* ------------------------------------------------------------------------------
*  Sampler
* ------------------------------------------------------------------------------

* SAR sampler input: transmission gate closed while clk is high, 2 pF MIM
.subckt bench_sampler vout clk held vdd vss
XMPI clkb clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI clkb clk vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMN  vout clk  held vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP  vout clkb held vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS  held vss sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62
.ends bench_sampler
