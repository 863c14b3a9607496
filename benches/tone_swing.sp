* tone_swing.sp    Spike-range THD at 500 uV peak and 1 kHz, sampled
.include benches/parts/fixture.sp

* The tone_spike sequence with a 500 uV tone, which swings the band stage and
* the buffer 0.5 V about vcm. Three cycles from 7 ms are fitted.
Vdd   vdd        0 PWL(0 0 100u {vdd})
.param tone_peak=500u
Vsrc  tissue     0 dc 0 SIN(0 {tone_peak} 1k)
XCK   clk        0 bench_clock
Vmode mode_drive 0 PWL(0 0 100u {vdd})
Vrstl rstl_drive 0 PWL(0 0 100u {vdd} 3.3m {vdd} 3.30001m 0)
Vrstb rstb_drive 0 PWL(0 0 100u {vdd} 3.3m {vdd} 3.30001m 0)
Vpre  pre_drive  0 PWL(0 0 100u {vdd} 1.7m {vdd} 1.70001m 0)

.control
set num_threads=1
save v(clk) v(held) v(tissue)
tran 1u 10m 0 2u uic
wrdata tran.txt v(clk) v(held) v(tissue)
.endc
.end
