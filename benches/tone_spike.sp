* tone_spike.sp    Spike-range gain and THD, 250 uV at 1 kHz, sampled
.include benches/parts/fixture.sp

* Power-up from a supply ramp with no operating point, because mismatch
* samples can leave ngspice without one. The LNA preset holds for 32 cycles
* after the ramp and the weak reset for 32 more, with the band stage reset
* through both, then the spike range runs with the clock. THD comes from
* the held samples, because the sampler's kick-back on vout lands on
* harmonics above the ninth.
Vdd   vdd        0 PWL(0 0 100u {vdd})
.param tone_peak=250u
Vsrc  tissue     0 dc 0 SIN(0 {tone_peak} 1k)
XCK   clk        0 bench_clock
Vmode mode_drive 0 PWL(0 0 100u {vdd})
Vrstl rstl_drive 0 PWL(0 0 100u {vdd} 3.3m {vdd} 3.30001m 0)
Vrstb rstb_drive 0 PWL(0 0 100u {vdd} 3.3m {vdd} 3.30001m 0)
Vpre  pre_drive  0 PWL(0 0 100u {vdd} 1.7m {vdd} 1.70001m 0)

.control
set num_threads=1
save v(clk) v(held) v(tissue)
tran 1u 12m 0 2u uic
wrdata tran.txt v(clk) v(held) v(tissue)
.endc
.end
