* channel_modes.sp    Spike-to-field change at a field peak, sampled
.include benches/parts/channel_fixture.sp

* A 5 mVpp field potential at 40 Hz. rst_n is released 10 us after the
* operating point, and the controller runs the preset and the settle into
* the spike range. The mode pin falls 2.5 cycles ahead of the positive peak
* at t_change, so that the band-stage reset starts on the clock edge of the
* peak. valid rises 208 cycles later, and one tone period follows it.
.param t_change=6.25m
.csparam t_stop={t_change+35.75m}
Vdd   vdd        0 {vdd}
Vsrc  tissue     0 dc 0 SIN(0 2.5m 40)
XCK   clk        0 bench_clock
Vmode mode_drive 0 PWL(0 {vdd} {t_change-125u} {vdd} {t_change-125u+5n} 0)
Vrstn rstn_drive 0 PWL(0 0 10u 0 10.005u {vdd})

.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit once a bridge is present.
* The analog core keeps the default of 7 that the core benches use.
set xtrtol=7
save v(clk) v(held) v(tissue) v(mode) v(valid)
tran 2u $&t_stop 0 4u
wrdata tran.txt v(clk) v(held) v(tissue) v(mode) v(valid)
rusage
.endc
.end
