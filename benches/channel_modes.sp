* channel_modes.sp    Spike-to-field change at a field peak, sampled
.include benches/parts/channel_fixture.sp

* A 5 mVpp field potential at 40 Hz. rst_n is released at 10 us, and the
* controller runs the LNA preset, the weak reset and the spike range. mode
* falls 2.5 cycles ahead of the first positive peak of the tone (6.25 ms),
* because the controller's synchroniser starts the band-stage reset of the
* change on the third clock edge after it.
Vdd   vdd        0 {vdd}
Vsrc  tissue     0 dc 0 SIN(0 2.5m 40)
XCK   clk        0 bench_clock
.param t_change=6.25m
Vmode mode_drive 0 PWL(0 {vdd} {t_change-125u} {vdd} {t_change-125u+5n} 0)
Vrstn rstn_drive 0 PWL(0 0 10u 0 10.005u {vdd})

* KLU solves the matrix of the controller's standard cells faster
.option klu

.control
set num_threads=1
save v(clk) v(held) v(tissue) v(xdut.mode_sync)
tran 2u 66.3m 0 4u
wrdata tran.txt v(clk) v(held) v(tissue) v(xdut.mode_sync)
.endc
.end
