* field_hot.sp    Field range, 5 mVpp at 10 Hz, LNA output level
.include benches/parts/fixture.sp

* Clock held, so the long record stays cheap. Both resets for 64 cycles.
.param field_hz=10 t_reset=3.2m
Vdd   vdd        0 {vdd}
Vsrc  tissue     0 dc 0 SIN(0 2.5m {field_hz})
XCK   clk        0 bench_clock_high
Vmode mode_drive 0 0
Vrstl rstl_drive 0 PWL(0 {vdd} {t_reset} {vdd} {t_reset+10n} 0)
Vrstb rstb_drive 0 PWL(0 {vdd} {t_reset} {vdd} {t_reset+10n} 0)

.control
set num_threads=1
save v(xdut.lna_out) v(xdut.vcm_lna) v(vout) v(vcm) v(tissue)
tran 20u 400m 0 100u
wrdata levels.txt v(xdut.lna_out) v(xdut.vcm_lna) v(vout) v(vcm) v(tissue)
.endc
.end
