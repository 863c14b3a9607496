* tone_spike.sp    Spike-range gain and THD, 250 uV at 1 kHz, sampled
.include benches/parts/fixture.sp

* Both resets for 10 clock cycles from the operating point, then the spike
* range with the clock running. THD comes from the held samples, because
* the sampler's kick-back on vout lands on harmonics above the ninth.
Vdd   vdd        0 {vdd}
.param tone_peak=250u
Vsrc  tissue     0 dc 0 SIN(0 {tone_peak} 1k)
XCK   clk        0 bench_clock
Vmode mode_drive 0 {vdd}
Vrstl rstl_drive 0 PWL(0 {vdd} 500u {vdd} 500.005u 0)
Vrstb rstb_drive 0 PWL(0 {vdd} 500u {vdd} 500.005u 0)

.control
set num_threads=1
save v(clk) v(held) v(tissue)
tran 1u 10m 0 2u
wrdata tran.txt v(clk) v(held) v(tissue)
.endc
.end
