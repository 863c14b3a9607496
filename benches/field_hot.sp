* field_hot.sp    Field range, 5 mVpp at 10 Hz, LNA output level
.include benches/parts/fixture.sp

* Clock held, so the long record stays cheap. The LNA preset holds for the
* first 32 cycles. Both resets are released at a zero crossing of the tone (50 ms), so the record shows the rectification
* of the teraohm nodes alone. A release at a peak is the t_reset=25m case.
.param field_hz=10 t_reset=50m field_peak=2.5m
Vdd   vdd        0 {vdd}
Vsrc  tissue     0 dc 0 SIN(0 {field_peak} {field_hz})
XCK   clk        0 bench_clock_high
Vmode mode_drive 0 0
Vrstl rstl_drive 0 PWL(0 {vdd} {t_reset} {vdd} {t_reset+10n} 0)
Vrstb rstb_drive 0 PWL(0 {vdd} {t_reset} {vdd} {t_reset+10n} 0)
Vpre  pre_drive  0 PWL(0 {vdd} 1.6m {vdd} 1.60001m 0)

.control
set num_threads=1
save v(xdut.lna_out) v(vout) v(vcm) v(tissue)
tran 20u 400m 0 100u
wrdata levels.txt v(xdut.lna_out) v(vout) v(vcm) v(tissue)
.endc
.end
