* channel_modes.sp    Spike-to-field change at a field peak, sampled
.include benches/parts/fixture.sp

* A 5 mVpp field potential at 40 Hz. Both resets for 64 cycles from the
* operating point, then the spike range. At the first positive peak of the
* tone (6.25 ms) the range changes to field and the band stage alone is
* reset for 16 cycles.
Vdd   vdd        0 {vdd}
Vsrc  tissue     0 dc 0 SIN(0 2.5m 40)
XCK   clk        0 bench_clock
Vmode mode_drive 0 PWL(0 {vdd} 6.25m {vdd} 6.25001m 0)
Vrstl rstl_drive 0 PWL(0 {vdd} 3.2m {vdd} 3.20001m 0)
Vrstb rstb_drive 0 PWL(0 {vdd} 3.2m {vdd} 3.20001m 0 6.25m 0 6.25001m {vdd} 7.05m {vdd} 7.05001m 0)

.control
set num_threads=1
save v(clk) v(held)
tran 2u 66.3m 0 4u
wrdata tran.txt v(clk) v(held)
let change = 6.25e-3
wrdata change.txt change
.endc
.end
