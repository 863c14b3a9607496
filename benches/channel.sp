* channel.sp    Power-up, sampled 1 kHz gain, start-up time and power
.include benches/parts/fixture.sp

* Supply ramps in 100 us from zero. Both resets are held for 64 clock cycles
* after the ramp, as the controller will, then the spike range runs.
Vdd   vdd        0 PWL(0 0 100u {vdd})
Vsrc  tissue     0 dc 0 SIN(0 250u 1k)
XCK   clk        0 bench_clock
Vmode mode_drive 0 PWL(0 0 100u {vdd})
Vrstl rstl_drive 0 PWL(0 0 100u {vdd} 3.3m {vdd} 3.30001m 0)
Vrstb rstb_drive 0 PWL(0 0 100u {vdd} 3.3m {vdd} 3.30001m 0)

.control
set num_threads=1
save v(clk) v(held) v(tissue) v(rst_lna) v(xdut.xlna.inn) v(xdut.xlna.inp) i(vdd)
tran 1u 15m 0 2u uic
let lna_diff = v(xdut.xlna.inn) - v(xdut.xlna.inp)
wrdata tran.txt v(clk) v(held) v(tissue) v(rst_lna) lna_diff
let idd = i(vdd)
wrdata supply.txt idd
.endc
.end
