* channel_modes.sp    Spike-to-field change at a field peak, sampled
.include benches/parts/fixture.sp

* A 5 mVpp field potential at 40 Hz. From the operating point the LNA preset
* holds for 32 cycles and the weak reset for 32 more, with the band stage
* reset through both, then the spike range runs. At the first positive peak of the
* tone (6.25 ms) the range changes to field and the band stage alone is
* reset for 16 cycles.
Vdd   vdd        0 {vdd}
Vsrc  tissue     0 dc 0 SIN(0 2.5m 40)
XCK   clk        0 bench_clock
.param t_change=6.25m
Vmode mode_drive 0 PWL(0 {vdd} {t_change} {vdd} {t_change+10n} 0)
Vrstl rstl_drive 0 PWL(0 {vdd} 3.2m {vdd} 3.20001m 0)
Vrstb rstb_drive 0 PWL(0 {vdd} 3.2m {vdd} 3.20001m 0 {t_change} 0 {t_change+10n} {vdd}
+                      {t_change+0.8m} {vdd} {t_change+0.80001m} 0)
Vpre  pre_drive  0 PWL(0 {vdd} 1.6m {vdd} 1.60001m 0)

.control
set num_threads=1
save v(clk) v(held) v(tissue) v(mode)
tran 2u 66.3m 0 4u
wrdata tran.txt v(clk) v(held) v(tissue) v(mode)
.endc
.end
